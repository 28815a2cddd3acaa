* dual-pair StrongARM comparator with SR latch
.subckt comparator vdd vss lat inp inn refp refn outp outn

* input and reference pairs
* 4 um2 each for matching
XMINP yn inp vss vss sg13_lv_nmos w=8u l=0.5u ng=2
XMREFN yn refn vss vss sg13_lv_nmos w=8u l=0.5u ng=2
XMINN yp inn vss vss sg13_lv_nmos w=8u l=0.5u ng=2
XMREFP yp refp vss vss sg13_lv_nmos w=8u l=0.5u ng=2

* clock switches
* The switches sit above the pairs, so the pair sources stay at vss and the gate charge
* hardly moves when lat rises. A common tail node falls by about 0.3 V instead and
* pulls more charge from the higher tap and input, which moved the outer thresholds by 60 mV.
* The switches set the first current while the pairs are still in triode, so they are
* matched like the pairs.
XMSN xn lat yn vss sg13_lv_nmos w=8u l=0.5u ng=2
XMSP xp lat yp vss sg13_lv_nmos w=8u l=0.5u ng=2

* regenerative latch
* 2 um2 each, so the latch offset stays small against the pair gain
XMLN dn dp xn vss sg13_lv_nmos w=4u l=0.5u
XMLP dp dn xp vss sg13_lv_nmos w=4u l=0.5u
XMUN dn dp vdd vdd sg13_lv_pmos w=4u l=0.5u
XMUP dp dn vdd vdd sg13_lv_pmos w=4u l=0.5u

* reset
XMRDN dn lat vdd vdd sg13_lv_pmos w=1u l=0.13u
XMRDP dp lat vdd vdd sg13_lv_pmos w=1u l=0.13u
XMRXN xn lat vdd vdd sg13_lv_pmos w=1u l=0.13u
XMRXP xp lat vdd vdd sg13_lv_pmos w=1u l=0.13u

* buffers
* Both inverters sit in the same state during reset, so dn and dp see equal loads
* whatever the SR latch holds. Driving the SR latch from dn and dp directly gave hysteresis.
XMBSN set dn vss vss sg13_lv_nmos w=0.5u l=0.13u
XMBSP set dn vdd vdd sg13_lv_pmos w=1u l=0.13u
XMBRN clear dp vss vss sg13_lv_nmos w=0.5u l=0.13u
XMBRP clear dp vdd vdd sg13_lv_pmos w=1u l=0.13u

* SR latch of NOR gates
XMOPA outp_mid clear vdd vdd sg13_lv_pmos w=1u l=0.13u
XMOPB outp outn outp_mid vdd sg13_lv_pmos w=1u l=0.13u
XMONA outp clear vss vss sg13_lv_nmos w=0.5u l=0.13u
XMONB outp outn vss vss sg13_lv_nmos w=0.5u l=0.13u
XMNPA outn_mid set vdd vdd sg13_lv_pmos w=1u l=0.13u
XMNPB outn outp outn_mid vdd sg13_lv_pmos w=1u l=0.13u
XMNNA outn set vss vss sg13_lv_nmos w=0.5u l=0.13u
XMNNB outn outp vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends comparator
