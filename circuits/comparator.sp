* dual-pair double-tail comparator with SR latch
.subckt comparator vdd vss lat inp inn refp refn outp outn

* input and reference pairs
* 10 um2 each, 2.5 times the area of 4 um2 pairs, which left the four devices about 2.7 mV of the
* threshold sigma at ss_hot. L = 1 um, so the wider pairs carry 2.5 times the current into XCFN and XCFP.
XMINP yn inp vss vss sg13_lv_nmos w=10u l=1u
XMREFN yn refn vss vss sg13_lv_nmos w=10u l=1u
XMINN yp inn vss vss sg13_lv_nmos w=10u l=1u
XMREFP yp refp vss vss sg13_lv_nmos w=10u l=1u

* reference decoupling
* The pairs leave triode when lat rises and give back about a third of their channel charge,
* which lifts both taps and moves the 250 mV thresholds out through the unequal gm of the high
* and low devices. With the 10 um2 pairs, 600 fF caps lifted the taps by 11 to 18 mV at ss_hot
* and moved those thresholds out by 10.5 mV, and 1.5 pF caps still by 4.5 mV. These 2.4 pF caps
* add 4.8 pF to every tap and hold the lift to 3 to 6 mV, back under 0.5 mV within 1 ns.
XCRP refp vss cap_cmim w=40u l=40u
XCRN refn vss cap_cmim w=40u l=40u

* clock switches
* The pair sources stay at vss, so the gates see no falling tail node.
* 8 um, because 4 um switches under the larger pair current took gain from the preamplifier and
* doubled the offset of the latch devices behind it. They add to the load on lat.
XMSN fn lat yn vss sg13_lv_nmos w=8u l=0.3u
XMSP fp lat yp vss sg13_lv_nmos w=8u l=0.3u

* preamplifier reset and integrating caps
* About 100 fF beside the gates of XMDN and XMDP, so fn and fp take about 0.5 ns to fall to 0.45 V
* and the latch tail is on before XMDN and XMDP let go. The reset devices recharge them within
* the shortest reset of the highest rate.
XMRN fn lat vdd vdd sg13_lv_pmos w=2u l=0.13u
XMRP fp lat vdd vdd sg13_lv_pmos w=2u l=0.13u
XCFN fn vss cap_cmim w=8u l=8u
XCFP fp vss cap_cmim w=8u l=8u

* latch clock
XMCN latb lat vss vss sg13_lv_nmos w=1u l=0.13u
XMCP latb lat vdd vdd sg13_lv_pmos w=2u l=0.13u
XMT tail latb vdd vdd sg13_lv_pmos w=12u l=0.13u

* regenerative latch
* The preamplifier gives the latch a gain of only 1.1 to 1.3, because each side of a dual pair
* carries the current of both its devices, so the latch needs matching of its own. The 8 um2
* XMDN and XMDP, the 4 um2 loads and the 2 um2 NMOS pair leave the latch about 3.5 mV of the
* threshold sigma at ss_hot. L = 1 um loads took the 1 mV decision to 3.4 ns at ss_hot, at the
* edge of the time that p2d leaves at the highest rate, so L stays at 0.5 um.
XMLN qp qn vss vss sg13_lv_nmos w=4u l=0.5u
XMLP qn qp vss vss sg13_lv_nmos w=4u l=0.5u
XMUN qp qn tail vdd sg13_lv_pmos w=8u l=0.5u
XMUP qn qp tail vdd sg13_lv_pmos w=8u l=0.5u
XMDN qp fn vss vss sg13_lv_nmos w=16u l=0.5u
XMDP qn fp vss vss sg13_lv_nmos w=16u l=0.5u

* buffers
* qp and qn rise together to about 0.5 V before they part, so the buffers switch near 0.8 V.
* At a mid-rail threshold both buffers moved at once and the SR latch state leaked back
* into the decision as about 1 mV of hysteresis.
XMBSN setb qp vss vss sg13_lv_nmos w=0.3u l=0.5u
XMBSP setb qp vdd vdd sg13_lv_pmos w=2u l=0.13u
XMBRN clearb qn vss vss sg13_lv_nmos w=0.3u l=0.5u
XMBRP clearb qn vdd vdd sg13_lv_pmos w=2u l=0.13u

* SR latch of NAND gates
XMOPA outp setb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMOPB outp outn vdd vdd sg13_lv_pmos w=1u l=0.13u
XMONA outp setb outp_mid vss sg13_lv_nmos w=1u l=0.13u
XMONB outp_mid outn vss vss sg13_lv_nmos w=1u l=0.13u
XMNPA outn clearb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMNPB outn outp vdd vdd sg13_lv_pmos w=1u l=0.13u
XMNNA outn clearb outn_mid vss sg13_lv_nmos w=1u l=0.13u
XMNNB outn_mid outp vss vss sg13_lv_nmos w=1u l=0.13u
.ends comparator
