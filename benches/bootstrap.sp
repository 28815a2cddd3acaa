* voltage stress on the bootstrap and input devices, top-of-range and over-range inputs
.param fs_mhz=10
.param per={1u/fs_mhz}
.param warm=3
.param cycles=2
.csparam per={1u/fs_mhz}
.csparam warm={warm}
.csparam stop={(warm+cycles)*per}

.include $ROOT/circuits/clockgen.sp
.include $ROOT/circuits/bootstrap.sp
.include $ROOT/circuits/array.sp

* supply ramp from 0 V; the run starts with every node discharged (uic)
Vdd vdd_src 0 pwl(0 0 100n {vdd})
Rdd vdd_src vdd 1

* references and common modes through 50 ohm
Vrp vrefp_src 0 0.8
Rrp vrefp_src vrefp 50
Vrn vrefn_src 0 0.4
Rrn vrefn_src vrefn 50
Vcm vcm_src 0 0.6
Rcm vcm_src vcm 50
Vcmi vcmi_src 0 0.3
Rcmi vcmi_src vcmi 50

* clock through 50 ohm; p1 while it is high
Vclk clk_src 0 pulse(0 {vdd} 0 100p 100p {0.5*per-100p} {per})
Rclk clk_src clk 50
Xclock vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb p2d p2db lat latb clk_logic 0 clockgen

* The gate line rides at vin + VDD, so the highest input is the worst. The p side sits at the
* top of the input range and the n side 0.2 V beyond it; the two bootstraps share nothing but
* the clock.
Vinp vinp_src 0 0.8
Rinp vinp_src vinp 50
Vinn vinn_src 0 1.0
Rinn vinn_src vinn 50

Xbootp vdd 0 vinp p1 p1b bootp bootstrap
Xbootn vdd 0 vinn p1 p1b bootn bootstrap

* array with every DAC element at zero and the trim at code 7, as in the sampling bench
Xarray vdd 0 vinp vinn vrefp vrefn vcm vcmi xp xn vcm vcm p1 p1b p1e bootp bootn p2 p2b
+ 0 vdd 0 vdd p2 p2b 0 vdd 0 vdd p2 p2b 0 vdd 0 vdd p2 p2b
+ vdd 0 vdd 0 vdd 0 0 vdd array

* estimated wire loads, as in the stage
Cw_vinp vinp 0 40f
Cw_vinn vinn 0 40f
Cw_xp xp 0 10f
Cw_xn xn 0 10f

* The edge spikes last 30 to 90 ps, so the step is held at 20 ps; a 1 ns step reads them
* about 0.1 V low.
.options method=trap reltol=1e-3
.tran 20p {(warm+cycles)*per} 0 20p uic
.save v(vdd) v(p1) v(p1b) v(vinp) v(vinn) v(bootp) v(bootn)
+ v(xbootp.top) v(xbootp.bot) v(xbootp.ctl) v(xbootp.mid) v(xbootp.low)
+ v(xbootn.top) v(xbootn.bot) v(xbootn.ctl) v(xbootn.mid) v(xbootn.low)
+ v(xarray.ep0) v(xarray.ep1) v(xarray.ep2) v(xarray.bfp)
+ v(xarray.en0) v(xarray.en1) v(xarray.en2) v(xarray.bfn)

.control
run

* Largest voltage between any two terminals of a bootstrap device or input NMOS, gate to
* source, gate to drain and drain to source, over the cycles after the warm-up. Gate to bulk
* is left out: the NMOS whose gates are boosted are on then, so their channels screen the bulk.
let counted = time ge warm*per
let node_vss = 0 * v(vdd)
let node_vdd = v(vdd)
let node_p1 = v(p1)
let node_p1b = v(p1b)
let found = vector(2)
let index = 0
foreach side p n
  let worst = 0 * v(vdd)
  let node_g = v(boot{$side})
  let node_in = v(vin{$side})
  let node_top = v(xboot{$side}.top)
  let node_bot = v(xboot{$side}.bot)
  let node_ctl = v(xboot{$side}.ctl)
  let node_mid = v(xboot{$side}.mid)
  let node_low = v(xboot{$side}.low)
  let node_e0 = v(xarray.e{$side}0)
  let node_e1 = v(xarray.e{$side}1)
  let node_e2 = v(xarray.e{$side}2)
  let node_e3 = v(xarray.bf{$side})
  * terminal pairs by device: XMCT, XMCB, XMLN, XMLP, XMTG, XMCH, XMCS, XMCL, XMBI, XMOP, XMOF,
  * then the four input NMOS of the array
  foreach pair node_g-node_vdd node_g-node_top node_top-node_vdd
+ node_low-node_vss node_low-node_bot node_bot-node_vss
+ node_mid-node_vss node_mid-node_low
+ node_mid-node_vdd node_low-node_vdd
+ node_ctl-node_top node_ctl-node_g node_g-node_top
+ node_p1-node_vdd node_p1-node_ctl node_ctl-node_vdd
+ node_p1-node_bot node_ctl-node_bot
+ node_g-node_bot
+ node_g-node_in node_bot-node_in
+ node_vdd-node_mid node_vdd-node_g node_g-node_mid
+ node_p1b-node_vss node_p1b-node_mid
+ node_g-node_e0 node_g-node_e1 node_g-node_e2 node_g-node_e3
+ node_in-node_e0 node_in-node_e1 node_in-node_e2 node_in-node_e3
    let across = counted * abs($pair)
    let worst = 0.5 * (worst + across + abs(worst - across))
  end
  let found[index] = vecmax(worst)
  let index = index + 1
end

* a supply that never came up would read a small stress and pass
meas tran vdd_final find v(vdd) at=$&stop
if vdd_final < 1.1
  echo the supply did not come up, so no stress is printed
else
  let max_stress_v = found[0]
  let over_range_stress_v = found[1]
  print max_stress_v
  print over_range_stress_v
end
.endc
.end
