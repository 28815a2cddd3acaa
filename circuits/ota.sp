* fully differential two-stage Miller OTA with PMOS inputs
.subckt ota vdd vss inp inn outp outn cmc vbp p1 p1b

* tail, 24x the 10 uA bias unit (W 8u L 1u)
* 255 uA holds the crossover near 35 MHz at tt against 1.06 pF of Cc, which sets the noise.
XMT tail vbp vdd vdd sg13_lv_pmos w=192u l=1u ng=24

* input pair, about 2 uA/um for gm/Id near 12
* The pair's Cgd, multiplied by the first stage's gain, dominates the summing node's capacitance
* at low frequency. 150 um of pair gave the same noise and half the loop gain.
XM1A o1a inp tail tail sg13_lv_pmos w=60u l=0.5u ng=6
XM1B o1b inn tail tail sg13_lv_pmos w=60u l=0.5u ng=6

* first-stage loads, gates on the average of o1a and o1b
* The loads and the second-stage devices share one density, so each output device mirrors 1.17x its load.
XM3A ca cm1 vss vss sg13_lv_nmos w=24u l=0.5u ng=6
XM3B cb cm1 vss vss sg13_lv_nmos w=24u l=0.5u ng=6
* The cascodes run at half the replica's density, which lifts ca and cb 40 to 50 mV out of
* triode. At 2 um long their 1.2 pF on ca and cb let their noise through above 100 MHz and
* cost 8 degrees of margin at ff and 85 C.
XM4A o1a vcasn ca vss sg13_lv_nmos w=96u l=1u ng=12
XM4B o1b vcasn cb vss sg13_lv_nmos w=96u l=1u ng=12

* common-mode sense of the first stage
* 2 Mohm per side keeps the differential load well below the input pair's gds
XRA1 o1a ra1 vss rppd w=0.5u l=480u
XRA2 ra1 ra2 vss rppd w=0.5u l=480u
XRA3 ra2 ra3 vss rppd w=0.5u l=480u
XRA4 ra3 ra4 vss rppd w=0.5u l=480u
XRA5 ra4 ra5 vss rppd w=0.5u l=480u
XRA6 ra5 ra6 vss rppd w=0.5u l=480u
XRA7 ra6 ra7 vss rppd w=0.5u l=480u
XRA8 ra7 cm1 vss rppd w=0.5u l=480u
XRB1 o1b rb1 vss rppd w=0.5u l=480u
XRB2 rb1 rb2 vss rppd w=0.5u l=480u
XRB3 rb2 rb3 vss rppd w=0.5u l=480u
XRB4 rb3 rb4 vss rppd w=0.5u l=480u
XRB5 rb4 rb5 vss rppd w=0.5u l=480u
XRB6 rb5 rb6 vss rppd w=0.5u l=480u
XRB7 rb6 rb7 vss rppd w=0.5u l=480u
XRB8 rb7 cm1 vss rppd w=0.5u l=480u
* 200 fF across each string puts its pole and zero well below the output CM crossover.
* With 100 fF the output CM loop peaked near 3 MHz and its margin fell to 64 degrees at ff_cold.
XCA o1a cm1 cap_cmim w=11.55u l=11.55u
XCB o1b cm1 cap_cmim w=11.55u l=11.55u

* first-stage equaliser on p1
* The first stage holds its last differential state on the Miller caps while its inputs are
* reset, and that state reaches x through the input pair's Cgd at the sampling edge. Shorting
* o1a to o1b on p1 removes that memory of the previous residue.
XMEN o1a p1 o1b vss sg13_lv_nmos w=2u l=0.13u
XMEP o1a p1b o1b vdd sg13_lv_pmos w=2u l=0.13u

* first-stage common-mode reset on p1
* The sense string and its caps settle the first stage's common mode with a 0.4 us time constant,
* so after a supply ramp o1a and o1b sat near VDD and held the outputs at 0 V until about 0.7 us.
* On p1 cm1 is tied to the equalised first-stage outputs, which sets that common mode every cycle
* at the level that the string holds in hold.
XMCNA o1a p1 cm1 vss sg13_lv_nmos w=1u l=0.13u
XMCPA o1a p1b cm1 vdd sg13_lv_pmos w=1u l=0.13u
XMCNB o1b p1 cm1 vss sg13_lv_nmos w=1u l=0.13u
XMCPB o1b p1b cm1 vdd sg13_lv_pmos w=1u l=0.13u

* cascode bias, replica of the loads at 10 uA
* The 15 kohm lift leaves the loads about 30 mV and M5 15 to 25 mV above saturation at every corner.
XMBC vcasn vbp vdd vdd sg13_lv_pmos w=8u l=1u
XMBD vcasn vcasn rc vss sg13_lv_nmos w=4u l=1u
XRBC rc vss vss rppd w=1u l=58u

* second stage, cascoded NMOS common source at 150 uA
* The second stage's noise at the output grows with its current, so it runs at the least that
* keeps the second pole near four times the crossover with CL.
XM5A da o1a vss vss sg13_lv_nmos w=28u l=0.5u ng=6
XM5B db o1b vss vss sg13_lv_nmos w=28u l=0.5u ng=6
* At 1.5 um the cascode's lower Vgs gives M5 20 mV more drain voltage, and M6 stays saturated
* down to 0.39 V of output at ss_hot. Longer cascodes cost CM margin.
XM6A outp vcasn da vss sg13_lv_nmos w=80u l=1.5u ng=10
XM6B outn vcasn db vss sg13_lv_nmos w=80u l=1.5u ng=10

* second-stage sources, half fixed, half on cmc
* A rising output common mode raises cmc and cuts the pull-up, the only inversion in that loop.
* The fixed half is 2 um long for output resistance. The cmc half stays at 1 um because its gate
* capacitance divides the CMFB sense caps.
XM7A outp vbp vdd vdd sg13_lv_pmos w=108u l=2u ng=10
XM7B outn vbp vdd vdd sg13_lv_pmos w=108u l=2u ng=10
XM8A outp cmc vdd vdd sg13_lv_pmos w=54u l=1u ng=6
XM8B outn cmc vdd vdd sg13_lv_pmos w=54u l=1u ng=6

* Miller compensation, about 1.06 pF and 0.8 kohm
* The pair's and the loads' noise at the output falls with 1/Cc. The zero sits near four times
* the crossover. A larger zero resistor leaves the second stage without local feedback above
* 100 MHz, where its sources' noise then peaked.
XCCA o1a za cap_cmim w=26.5u l=26.5u
XRZA za outp vss rppd w=2u l=6u
XCCB o1b zb cap_cmim w=26.5u l=26.5u
XRZB zb outn vss rppd w=2u l=6u

* output load, 600 fF a side
* It takes the second stage's noise above the crossover down by about a fifth, at 3 to 5 degrees
* of margin.
XCLA outp vss cap_cmim w=20u l=20u
XCLB outn vss cap_cmim w=20u l=20u

.ends ota
