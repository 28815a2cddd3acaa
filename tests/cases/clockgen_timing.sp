* clockgen edge timing, loaded by the array, the drivers and six comparator latch clocks
.param per=100n
.param half={vdd/2}

* supply and references through 50 ohm
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 50
Vrp vrp_src 0 0.8
Rrp vrp_src vrefp 50
Vrn vrn_src 0 0.4
Rrn vrn_src vrefn 50
Vcm vcm_src 0 0.6
Rcm vcm_src vcm 50
Vcmi vcmi_src 0 0.3
Rcmi vcmi_src vcmi 50

* clock, high in the first half of each period
Vclk clk_src 0 pulse(0 {vdd} {0.1*per} 100p 100p {0.5*per-100p} {per})
Rclk clk_src clk 50

* input and output at common mode
Vin vin_src 0 0.6
Rinp vin_src vinp 50
Rinn vin_src vinn 50
Rop vcm outp 1k
Ron vcm outn 1k

* element codes: +1, -1, 0
Vpos pos_src 0 {vdd}
Vneg neg_src 0 0
Rpos0 pos_src pos0 50
Rneg0 neg_src neg0 50
Rpos1 neg_src pos1 50
Rneg1 pos_src neg1 50
Rpos2 neg_src pos2 50
Rneg2 neg_src neg2 50
Rtq0 pos_src trim_q0 50
Rtq1 neg_src trim_q1 50
Rtq2 neg_src trim_q2 50
Rtq3 pos_src trim_q3 50

Xclock vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb p2d p2db lat latb clk_logic clockgen
Xdrivers vdd 0 p1 p1b p2 p2b p2d p2db pos0 pos1 pos2 neg0 neg1 neg2 trim_q0 trim_q1 trim_q2 trim_q3
+ dp0 dpb0 dn0 dnb0 dz0 dzb0 dp1 dpb1 dn1 dnb1 dz1 dzb1 dp2 dpb2 dn2 dnb2 dz2 dzb2
+ t0 tb0 t1 tb1 t2 tb2 t3 tb3 drivers
* input NMOS gates on p1 here, in place of the stage's bootstrapped lines
Xarray vdd 0 vinp vinn vrefp vrefn vcm vcmi xp xn outp outn p1 p1b p1e p1 p1 p2 p2b
+ dp0 dpb0 dn0 dnb0 dz0 dzb0 dp1 dpb1 dn1 dnb1 dz1 dzb1 dp2 dpb2 dn2 dnb2 dz2 dzb2
+ t0 tb0 t1 tb1 t2 tb2 t3 tb3 array

* six comparators on lat
Vref_hi rh 0 0.65
Vref_lo rl 0 0.55
Xc0 vdd 0 lat vinp vinn rh rl c0p c0n comparator
Xc1 vdd 0 lat vinp vinn rh rl c1p c1n comparator
Xc2 vdd 0 lat vinp vinn rh rl c2p c2n comparator
Xc3 vdd 0 lat vinp vinn rl rh c3p c3n comparator
Xc4 vdd 0 lat vinp vinn rl rh c4p c4n comparator
Xc5 vdd 0 lat vinp vinn rl rh c5p c5n comparator

* loads of blocks designed elsewhere
* CMFB switch gates
Cl_p1 p1 0 5f
Cl_p1b p1b 0 5f
Cl_p2 p2 0 5f
Cl_p2b p2b 0 5f
* next stage's sampling switches
Cl_p2e p2e 0 10f
Cl_p2eb p2eb 0 10f
* scrambler clock pins
Cl_clk_logic clk_logic 0 15f

.tran 100p {2.2*per}
.save v(p1) v(p2) v(p1e) v(p2e) v(p2d) v(lat) v(clk_logic)

* second period, after start-up
.meas tran nov_12 trig v(p1) val={half} fall=1 td={per} targ v(p2) val={half} rise=1 td={per}
.meas tran nov_21 trig v(p2) val={half} fall=1 td={per} targ v(p1) val={half} rise=1 td={per}
.meas tran lead_1 trig v(p1e) val={half} fall=1 td={per} targ v(p1) val={half} fall=1 td={per}
.meas tran lead_2 trig v(p2e) val={half} fall=1 td={per} targ v(p2) val={half} fall=1 td={per}
.meas tran p2d_rise trig v(p2) val={half} rise=1 td={per} targ v(p2d) val={half} rise=1 td={per}
.meas tran p2d_fall trig v(p2d) val={half} fall=1 td={per} targ v(p2) val={half} fall=1 td={per}
.meas tran lat_rise trig v(p1e) val={half} fall=1 td={per} targ v(lat) val={half} rise=1 td={per}
.meas tran lat_fall trig v(lat) val={half} fall=1 td={per} targ v(p1) val={half} rise=1 td={per}
.meas tran logic_rise trig v(p1) val={half} rise=1 td={per} targ v(clk_logic) val={half} rise=1 td={per}

.meas tran nonoverlap_p1_p2_ns param='nov_12*1e9'
.meas tran nonoverlap_p2_p1_ns param='nov_21*1e9'
.meas tran p1e_lead_ns param='lead_1*1e9'
.meas tran p2e_lead_ns param='lead_2*1e9'
.meas tran p2d_delay_ns param='p2d_rise*1e9'
.meas tran p2d_fall_lead_ns param='p2d_fall*1e9'
.meas tran lat_after_p1e_ns param='lat_rise*1e9'
.meas tran lat_low_before_p1_ns param='lat_fall*1e9'
.meas tran clk_logic_after_p1_ns param='logic_rise*1e9'
.end
