* fully differential two-stage Miller OTA with PMOS inputs
.subckt ota vdd vss inp inn outp outn cmc vbp p1 p1b l0 l0b l1 l1b l2 l2b l3 l3b

* input pair, about 2 uA/um for gm/Id near 12
* The pair's Cgd, multiplied by the first stage's gain, dominates the summing node's capacitance
* at low frequency. 150 um of pair gave the same noise and half the loop gain.
XM1A o1a inp tail tail sg13_lv_pmos w=60u l=0.5u ng=6
XM1B o1b inn tail tail sg13_lv_pmos w=60u l=0.5u ng=6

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

* current legs
* Code 00 runs leg 0 alone, 01 adds leg 1, 10 leg 2 and 11 leg 3. The second stage takes 0.5, 1,
* 2 and 3 times its 10 MS/s current of 150 uA a side, and the first stage 0.5, 1, 1.25 and 1.375
* times its 255 uA. The first stage cannot take more: the 60 um pair's tail leaves saturation at
* ss_hot above about 1.4 times, and the common-mode loop then turns regenerative. The two top
* rates get their speed from a smaller Miller capacitor instead.
Xleg0 vdd vss tail o1a o1b outp outn cm1 vbp vcasn cmc l0 l0b ota_leg units=1 tail_units=1
Xleg1 vdd vss tail o1a o1b outp outn cm1 vbp vcasn cmc l1 l1b ota_leg units=1 tail_units=1
Xleg2 vdd vss tail o1a o1b outp outn cm1 vbp vcasn cmc l2 l2b ota_leg units=2 tail_units=0.5
Xleg3 vdd vss tail o1a o1b outp outn cm1 vbp vcasn cmc l3 l3b ota_leg units=2 tail_units=0.25

* cascode bias held low in power-down, when every replica leg is off
XMVD vcasn l0b vss vss sg13_lv_nmos w=0.5u l=0.13u

* Miller compensation, 1.06 pF up to 10 MS/s and 0.6 pF at 20 and 30 MS/s, with 0.8 kohm
* The pair's and the loads' noise at the output falls with 1/Cc. A larger zero resistor leaves
* the second stage without local feedback above 100 MHz, where its sources' noise then peaked.
XCCA o1a za cap_cmim w=20u l=20u
XRZA za outp vss rppd w=2u l=6u
XCCB o1b zb cap_cmim w=20u l=20u
XRZB zb outn vss rppd w=2u l=6u
* 0.46 pF section, joined on l2b
* The switch sits on the o1 side, where its gate has 0.75 V of drive. Off, the section hangs from
* za to vss, a load that the doubled second stage carries.
XCSA ya za cap_cmim w=17.5u l=17.5u
XCSB yb zb cap_cmim w=17.5u l=17.5u
XSCA o1a l2b ya vss sg13_lv_nmos w=10u l=0.13u
XSCB o1b l2b yb vss sg13_lv_nmos w=10u l=0.13u
XSCC ya l2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XSCD yb l2 vss vss sg13_lv_nmos w=0.5u l=0.13u

* output load, 300 fF a side
* The CMFB's sense and refresh caps, 450 fF a side, load the outputs as well. Together they take
* the second stage's noise above the crossover down by about a fifth.
XCLA outp vss cap_cmim w=14.1u l=14.1u
XCLB outn vss cap_cmim w=14.1u l=14.1u

.ends ota
