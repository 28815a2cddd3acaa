* Geotrim front stage
.subckt stage vdd vss clk vinp vinn vrefp vrefn vcm vrefp_ladder vrefn_ladder outp outn
+ th0 th1 th2 th3 th4 th5 pos0 pos1 pos2 neg0 neg1 neg2 trim_q0 trim_q1 trim_q2 trim_q3 clk_logic
+ rate0 rate1 pd

* rate and power-down
Xmodes vdd vss rate0 rate1 pd pdi pdb l1 l1b l2 l2b l3 l3b modes

* bias and clocks
Xbias vdd vss vbp vbn vcmref vcmi vdd pdi pdb bias
Xclock vdd vss clk p1 p1b p1e p1eb p2 p2b p2e p2eb p2d p2db lat latb clk_logic pdi clockgen

* sub-ADC
Xsubadc vdd vss lat vinp vinn vrefp_ladder vrefn_ladder th0 th1 th2 th3 th4 th5 pdb subadc

* element and trim drivers
Xdrivers vdd vss p1 p1b p2 p2b p2d p2db pos0 pos1 pos2 neg0 neg1 neg2 trim_q0 trim_q1 trim_q2 trim_q3
+ dp0 dpb0 dn0 dnb0 dz0 dzb0 dp1 dpb1 dn1 dnb1 dz1 dzb1 dp2 dpb2 dn2 dnb2 dz2 dzb2
+ t0 tb0 t1 tb1 t2 tb2 t3 tb3 drivers

* input gate drive, one bootstrap a side
Xbootp vdd vss vinp p1 p1b bootp bootstrap
Xbootn vdd vss vinn p1 p1b bootn bootstrap

* capacitor array
Xarray vdd vss vinp vinn vrefp vrefn vcm vcmi xp xn outp outn p1 p1b p1e bootp bootn p2 p2b
+ dp0 dpb0 dn0 dnb0 dz0 dzb0 dp1 dpb1 dn1 dnb1 dz1 dzb1 dp2 dpb2 dn2 dnb2 dz2 dzb2
+ t0 tb0 t1 tb1 t2 tb2 t3 tb3 array

* amplifier
* The feedback unit closes from outp to xp, so xp is the inverting input of outp.
Xota vdd vss xn xp outp outn cmc vbp p1 p1b pdb pdi l1 l1b l2 l2b l3 l3b ota
Xcmfb vdd vss outp outn vcm vcmref cmc p1 p1b p2 p2b cmfb

* supply decoupling, 9 pF
XCdec1 vdd vss cap_cmim w=55u l=55u
XCdec2 vdd vss cap_cmim w=55u l=55u

* estimated wire loads
* input nets run to the array and six comparators, the output nets to the next stage
Cw_vinp vinp vss 40f
Cw_vinn vinn vss 40f
Cw_outp outp vss 30f
Cw_outn outn vss 30f
Cw_xp xp vss 10f
Cw_xn xn vss 10f
Cw_vrefp vrefp vss 30f
Cw_vrefn vrefn vss 30f
Cw_vcm vcm vss 30f
.ends stage
