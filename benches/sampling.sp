* sampled input near Nyquist through the bootstrapped input gates, read from the top plates
.param fs_mhz=10
.param per={1u/fs_mhz}
.param samples=64
.param signal_bin=31
.param warm=4
.param fin={signal_bin/(samples*per)}
.csparam per={1u/fs_mhz}
.csparam warm={warm}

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
Xclock vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb p2d p2db lat latb clk_logic clockgen

* input: 31 periods in 64 samples, 0.39 V peak differential about 0.6 V, through 50 ohm
Vinp vinp_src 0 sin(0.6 0.195 {fin} 0 0 0)
Rinp vinp_src vinp 50
Vinn vinn_src 0 sin(0.6 0.195 {fin} 0 0 180)
Rinn vinn_src vinn 50

* input gate drive
Xbootp vdd 0 vinp p1 p1b bootp bootstrap
Xbootn vdd 0 vinn p1 p1b bootn bootstrap

* array with every DAC element at zero and the trim at code 7
* The zero level joins the DAC units to vcm for all of p2, and the outputs sit on vcm, so in p2
* all four bottom plates of a side go to vcm and the floating top plates carry the sample.
Xarray vdd 0 vinp vinn vrefp vrefn vcm vcmi xp xn vcm vcm p1 p1b p1e bootp bootn p2 p2b
+ 0 vdd 0 vdd p2 p2b 0 vdd 0 vdd p2 p2b 0 vdd 0 vdd p2 p2b
+ vdd 0 vdd 0 vdd 0 0 vdd array

* estimated wire loads
* input nets to the array, as in the stage
Cw_vinp vinp 0 40f
Cw_vinn vinn 0 40f
Cw_xp xp 0 10f
Cw_xn xn 0 10f

* Trapezoidal steps on a 1 ns print step read hd3 within 0.9 dB of gear at reltol=1e-4 on a
* 100 ps step, which took five times as long.
.options method=trap reltol=1e-3
.tran 1n {(warm+samples+0.2)*per} uic
.save v(xp) v(xn) v(p1) v(p1b) v(p1e) v(p2) v(vdd) v(vinp) v(vinn) v(bootp) v(bootn)
+ v(xbootp.top) v(xbootp.bot) v(xbootp.ctl) v(xbootp.mid) v(xbootp.low)
+ v(xbootn.top) v(xbootn.bot) v(xbootn.ctl) v(xbootn.mid) v(xbootn.low)
+ v(xarray.ep0) v(xarray.ep1) v(xarray.ep2) v(xarray.bfp)
+ v(xarray.en0) v(xarray.en1) v(xarray.en2) v(xarray.bfn)

.control
set num_threads=1
run

* largest gate-to-source or gate-to-drain voltage of any bootstrap device or input NMOS,
* and apart from it the largest drain-to-source voltage, both over the sampled cycles
* The warm-up is left out, because the supply ramps up there from discharged nodes.
let sampled = time ge warm*per
let stress = 0 * v(vdd)
let drain_source = 0 * v(vdd)
let node_vss = 0 * v(vdd)
let node_vdd = v(vdd)
let node_p1 = v(p1)
let node_p1b = v(p1b)
foreach side p n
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
  foreach difference node_g-node_top node_g-node_vdd node_low-node_bot node_low-node_vss node_ctl-node_g
+ node_ctl-node_top node_p1-node_ctl node_p1-node_bot node_g-node_ctl node_g-node_bot node_g-node_in
+ node_vdd-node_g node_vdd-node_mid node_p1b-node_mid node_mid-node_low node_mid-node_vdd node_mid-node_vss
+ node_g-node_e0 node_g-node_e1 node_g-node_e2 node_g-node_e3
    let across = sampled * abs($difference)
    let stress = 0.5 * (stress + across + abs(stress - across))
  end
  foreach difference node_top-node_vdd node_bot-node_vss node_g-node_top node_ctl-node_vdd node_ctl-node_bot
+ node_bot-node_in node_g-node_mid node_mid-node_vss node_low-node_vdd node_low-node_vss
+ node_in-node_e0 node_in-node_e1 node_in-node_e2 node_in-node_e3
    let across = sampled * abs($difference)
    let drain_source = 0.5 * (drain_source + across + abs(drain_source - across))
  end
end
let max_stress_v = vecmax(stress)
let max_vds_v = vecmax(drain_source)
print max_stress_v
print max_vds_v

set wr_singlescale
set wr_vecnames
wrdata sampling.dat xp xn p1e p2 bootp bootn vinp vinn
.endc
.end
