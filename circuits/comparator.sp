* dual-pair double-tail comparator with SR latch
.subckt comparator vdd vss lat inp inn refp refn outp outn

* input and reference pairs
* 4 um2 each for matching, L = 1 um to keep the current and the preamplifier caps small
XMINP yn inp vss vss sg13_lv_nmos w=4u l=1u
XMREFN yn refn vss vss sg13_lv_nmos w=4u l=1u
XMINN yp inn vss vss sg13_lv_nmos w=4u l=1u
XMREFP yp refp vss vss sg13_lv_nmos w=4u l=1u

* reference decoupling
* The pairs leave triode when lat rises and give back about a third of their channel charge,
* which lifted both taps by 20 to 30 mV and moved the 250 mV thresholds out by 10 to 20 mV
* through the unequal gm of the high and low devices. These caps add 1.2 pF to every tap.
XCRP refp vss cap_cmim w=20u l=20u
XCRN refn vss cap_cmim w=20u l=20u

* clock switches
* The pair sources stay at vss, so the gates see no falling tail node.
XMSN fn lat yn vss sg13_lv_nmos w=4u l=0.3u
XMSP fp lat yp vss sg13_lv_nmos w=4u l=0.3u

* preamplifier reset and integrating caps
XMRN fn lat vdd vdd sg13_lv_pmos w=1u l=0.13u
XMRP fp lat vdd vdd sg13_lv_pmos w=1u l=0.13u
XCFN fn vss cap_cmim w=3u l=3u
XCFP fp vss cap_cmim w=3u l=3u

* latch clock
XMCN latb lat vss vss sg13_lv_nmos w=1u l=0.13u
XMCP latb lat vdd vdd sg13_lv_pmos w=2u l=0.13u
XMT tail latb vdd vdd sg13_lv_pmos w=12u l=0.13u

* regenerative latch
* L = 0.25 to 0.3 um, because the 2 nm length mismatch of minimum devices gave up to 37 mV;
* longer devices were too slow for the 1 ns decision.
XMLN qp qn vss vss sg13_lv_nmos w=2u l=0.25u
XMLP qn qp vss vss sg13_lv_nmos w=2u l=0.25u
XMUN qp qn tail vdd sg13_lv_pmos w=4u l=0.25u
XMUP qn qp tail vdd sg13_lv_pmos w=4u l=0.25u
XMDN qp fn vss vss sg13_lv_nmos w=4u l=0.3u
XMDP qn fp vss vss sg13_lv_nmos w=4u l=0.3u

* buffers
* qp and qn rise together to about 0.57 V before they part, so the buffers switch near 0.8 V.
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
