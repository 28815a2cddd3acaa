* array gain: clockgen, drivers and array around an ideal E-source amplifier standing in for the OTA
.param per=100n
.csparam per=100n
.csparam half={vdd/2}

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

* Each cycle sets the input, the element codes and the trim code at the start of p1.
* cycle 0 settles; cycles 1 to 7 step D from -3 to +3 at code 8 with the residue at +-0.18 V;
* cycles 8 to 19 take codes 0, 7, 8 and 15 in threes (vin 0.05 V with D 0 and +1, then vin -0.05 V)
Vinp vinp_src 0 pwl(0 0.6 112.0n 0.6 112.1n 0.4725 212.0n 0.4725 212.1n 0.4775 312.0n 0.4775 312.1n 0.5725 412.0n 0.5725 412.1n 0.5775 512.0n 0.5775 512.1n 0.6725 612.0n 0.6725 612.1n 0.6775 712.0n 0.6775 712.1n 0.7725 812.0n 0.7725 812.1n 0.625 1012.0n 0.625 1012.1n 0.575 1112.0n 0.575 1112.1n 0.625 1312.0n 0.625 1312.1n 0.575 1412.0n 0.575 1412.1n 0.625 1612.0n 0.625 1612.1n 0.575 1712.0n 0.575 1712.1n 0.625 1912.0n 0.625 1912.1n 0.575)
Vinn vinn_src 0 pwl(0 0.6 112.0n 0.6 112.1n 0.7275 212.0n 0.7275 212.1n 0.7225 312.0n 0.7225 312.1n 0.6275 412.0n 0.6275 412.1n 0.6225 512.0n 0.6225 512.1n 0.5275 612.0n 0.5275 612.1n 0.5225 712.0n 0.5225 712.1n 0.4275 812.0n 0.4275 812.1n 0.575 1012.0n 0.575 1012.1n 0.625 1112.0n 0.625 1112.1n 0.575 1312.0n 0.575 1312.1n 0.625 1412.0n 0.625 1412.1n 0.575 1612.0n 0.575 1612.1n 0.625 1712.0n 0.625 1712.1n 0.575 1912.0n 0.575 1912.1n 0.625)
Vpos0 pos0_src 0 pwl(0 0 412.0n 0 412.1n {vdd} 512.0n {vdd} 512.1n 0 612.0n 0 612.1n {vdd} 812.0n {vdd} 812.1n 0)
Vneg0 neg0_src 0 pwl(0 0 112.0n 0 112.1n {vdd} 212.0n {vdd} 212.1n 0)
Vpos1 pos1_src 0 pwl(0 0 712.0n 0 712.1n {vdd} 812.0n {vdd} 812.1n 0 912.0n 0 912.1n {vdd} 1012.0n {vdd} 1012.1n 0 1212.0n 0 1212.1n {vdd} 1312.0n {vdd} 1312.1n 0 1512.0n 0 1512.1n {vdd} 1612.0n {vdd} 1612.1n 0 1812.0n 0 1812.1n {vdd} 1912.0n {vdd} 1912.1n 0)
Vneg1 neg1_src 0 pwl(0 0 112.0n 0 112.1n {vdd} 512.0n {vdd} 512.1n 0)
Vpos2 pos2_src 0 pwl(0 0 512.0n 0 512.1n {vdd} 812.0n {vdd} 812.1n 0)
Vneg2 neg2_src 0 pwl(0 0 112.0n 0 112.1n {vdd} 312.0n {vdd} 312.1n 0)
Vtq0 tq0_src 0 pwl(0 0 1112.0n 0 1112.1n {vdd} 1412.0n {vdd} 1412.1n 0 1712.0n 0 1712.1n {vdd})
Vtq1 tq1_src 0 pwl(0 0 1112.0n 0 1112.1n {vdd} 1412.0n {vdd} 1412.1n 0 1712.0n 0 1712.1n {vdd})
Vtq2 tq2_src 0 pwl(0 0 1112.0n 0 1112.1n {vdd} 1412.0n {vdd} 1412.1n 0 1712.0n 0 1712.1n {vdd})
Vtq3 tq3_src 0 pwl(0 {vdd} 812.0n {vdd} 812.1n 0 1412.0n 0 1412.1n {vdd})
Rinp vinp_src vinp 50
Rinn vinn_src vinn 50
Rpos0 pos0_src pos0 50
Rpos1 pos1_src pos1 50
Rpos2 pos2_src pos2 50
Rneg0 neg0_src neg0 50
Rneg1 neg1_src neg1 50
Rneg2 neg2_src neg2 50
Rtq0 tq0_src trim_q0 50
Rtq1 tq1_src trim_q1 50
Rtq2 tq2_src trim_q2 50
Rtq3 tq3_src trim_q3 50

Xclock vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb p2d p2db lat latb clk_logic clockgen
Xdrivers vdd 0 p1 p1b p2 p2b p2d p2db pos0 pos1 pos2 neg0 neg1 neg2 trim_q0 trim_q1 trim_q2 trim_q3
+ dp0 dpb0 dn0 dnb0 dz0 dzb0 dp1 dpb1 dn1 dnb1 dz1 dzb1 dp2 dpb2 dn2 dnb2 dz2 dzb2
+ t0 tb0 t1 tb1 t2 tb2 t3 tb3 drivers
* input NMOS gates on p1 here, in place of the stage's bootstrapped lines
Xarray vdd 0 vinp vinn vrefp vrefn vcm vcmi xp xn outp outn p1 p1b p1e p1 p1 p2 p2b
+ dp0 dpb0 dn0 dnb0 dz0 dzb0 dp1 dpb1 dn1 dnb1 dz1 dzb1 dp2 dpb2 dn2 dnb2 dz2 dzb2
+ t0 tb0 t1 tb1 t2 tb2 t3 tb3 array

* ideal amplifier in place of the OTA
* Gain 1e5 and 1 GHz GBW in two stages, so the output slews fast and still clips at 0.1 and 1.1 V.
Eamp amp_in 0 xn xp 1000
Ramp amp_in amp_int 16k
Camp amp_int 0 1n
Eoutp outp_drv 0 table {0.6 + 50*v(amp_int)} = (0.1, 0.1) (1.1, 1.1)
Eoutn outn_drv 0 table {0.6 - 50*v(amp_int)} = (0.1, 0.1) (1.1, 1.1)
Routp outp_drv outp 20
Routn outn_drv outn 20

* loads of blocks not in this testbench
* amplifier input pair
Cl_xp xp 0 100f
Cl_xn xn 0 100f
* next stage
Cl_outp outp 0 300f
Cl_outn outn 0 300f
* six comparator tails, CMFB, next stage's sampling switches and the scrambler clock
Cl_lat lat 0 500f
Cl_p1 p1 0 5f
Cl_p1b p1b 0 5f
Cl_p2 p2 0 5f
Cl_p2b p2b 0 5f
Cl_p2e p2e 0 10f
Cl_p2eb p2eb 0 10f
Cl_clk_logic clk_logic 0 15f

.tran 100p {20.2*per}
.save v(vinp_src) v(vinn_src) v(outp) v(outn) v(p1e) v(p2e)

.control
run
let residue = v(outp) - v(outn)
* Take vin at the sources, because the top-plate switch kicks the pins through 50 ohm at the very edge.
let vin = v(vinp_src) - v(vinn_src)
let ncycles = 20
let rd = vector(ncycles)
let vs = vector(ncycles)
let ok = 1
let k = 1
while k < ncycles
  let tsample = -1
  let tread = -1
  let start = k*per
  let start_read = start + 0.5*per
  meas tran tsample when v(p1e)=$&half fall=1 td=$&start
  meas tran tread when v(p2e)=$&half fall=1 td=$&start_read
  if tsample < start or tsample > start + 0.7*per or tread < start_read or tread > start + 1.2*per
    let ok = 0
    echo cycle $&k has no sampling or read edge
  end
  meas tran vs_k find vin at=$&tsample
  meas tran rd_k find residue at=$&tread
  let vs[k] = vs_k
  let rd[k] = rd_k
  let k = k + 1
end

* r = 4 vin - D Vref, with Vref 0.4 V, at trim code 8
let dcode = vector(7) - 3
let err = vector(7)
let j = 0
while j < 7
  let err[j] = rd[j+1] - (4*vs[j+1] - dcode[j]*0.4)
  let j = j + 1
end
let err_mv = 1000*err
let error_pct = 100*vecmax(abs(err))/0.8
let error_d_m3_mv = err_mv[0]
let error_d_m2_mv = err_mv[1]
let error_d_m1_mv = err_mv[2]
let error_d_0_mv = err_mv[3]
let error_d_p1_mv = err_mv[4]
let error_d_p2_mv = err_mv[5]
let error_d_p3_mv = err_mv[6]

* DAC gain (one element's step over Vref) and input gain (over 4) for codes 0, 7, 8 and 15
let gdac = vector(4)
let gin = vector(4)
let j = 0
while j < 4
  let base = 8 + 3*j
  let gdac[j] = (rd[base] - rd[base+1])/0.4
  let gin[j] = (rd[base] - rd[base+2])/(4*(vs[base] - vs[base+2]))
  let j = j + 1
end
let dac_gain_code0 = gdac[0]
let dac_gain_code7 = gdac[1]
let dac_gain_code8 = gdac[2]
let dac_gain_code15 = gdac[3]
let input_gain_code8 = gin[2]
let dac_step_pct = 100*(gdac[0] - gdac[3])/(15*gdac[2])
let dac_mid_step_pct = 100*(gdac[1] - gdac[2])/gdac[2]
let input_step_pct = 100*(gin[0] - gin[3])/(15*gin[2])
if ok = 1
  print error_d_m3_mv error_d_m2_mv error_d_m1_mv error_d_0_mv error_d_p1_mv error_d_p2_mv error_d_p3_mv
  print error_pct dac_gain_code0 dac_gain_code7 dac_gain_code8 dac_gain_code15 input_gain_code8
  print dac_step_pct dac_mid_step_pct input_step_pct
else
  echo error: a sampling or read edge is missing
end
.endc
.end
