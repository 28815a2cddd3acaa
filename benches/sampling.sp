* sampled input near Nyquist through the bootstrapped input gates, read from the top plates
.param fs_mhz=10
.param per={1u/fs_mhz}
.param samples=64
.param signal_bin=31
.param warm=4
.param fin={signal_bin/(samples*per)}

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
* 100 ps step, which took five times as long. A 2 ns maximum step saves 12 % of the iterations and
* moved hd3 by at most 0.6 dB (ss_hot). chgtol=3e-14 moved it by 9 dB at ff_cold.
.options method=trap reltol=1e-3
.tran 1n {(warm+samples+0.2)*per} 0 2n uic
.save v(xp) v(xn) v(p1e) v(p2) v(vinp) v(vinn) v(bootp) v(bootn)

.control
set num_threads=1
run

set wr_singlescale
set wr_vecnames
wrdata sampling.dat xp xn p1e p2 bootp bootn vinp vinn
.endc
.end
