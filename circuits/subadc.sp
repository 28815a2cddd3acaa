* sub-ADC of the front stage
.subckt subadc vdd vss lat vinp vinn vrefp_ladder vrefn_ladder th0 th1 th2 th3 th4 th5 pdb

* ladder, cut from its bottom reference pin in power-down
* About 30 ohm in series with 32 kohm scales every threshold by 0.1 %, the same for all six.
Xladder vss vrefp_ladder ladder_bottom tp5 tp3 tp1 tn1 tn3 tn5 ladder
XMLS ladder_bottom pdb vrefn_ladder vss sg13_lv_nmos w=20u l=0.13u

* comparators, -250 mV to +250 mV
* The negative thresholds take the taps swapped.
Xcomparator0 vdd vss lat vinp vinn tn5 tp5 th0 thb0 comparator
Xcomparator1 vdd vss lat vinp vinn tn3 tp3 th1 thb1 comparator
Xcomparator2 vdd vss lat vinp vinn tn1 tp1 th2 thb2 comparator
Xcomparator3 vdd vss lat vinp vinn tp1 tn1 th3 thb3 comparator
Xcomparator4 vdd vss lat vinp vinn tp3 tn3 th4 thb4 comparator
Xcomparator5 vdd vss lat vinp vinn tp5 tn5 th5 thb5 comparator

* logic inputs
* Estimated wire and gate load of each scrambler input (plain C, wire estimate).
Cwire0 th0 vss 5f
Cwire1 th1 vss 5f
Cwire2 th2 vss 5f
Cwire3 th3 vss 5f
Cwire4 th4 vss 5f
Cwire5 th5 vss 5f
.ends subadc
