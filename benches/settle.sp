* residue settling after a full-scale step, read against a hold four times as long
.param fs_mhz=10
.param per={1u/fs_mhz}
.csparam per={1u/fs_mhz}
.csparam half={vdd/2}
.csparam swing={0.8*vdd}

.include $ROOT/circuits/subadc.sp
.include $ROOT/circuits/stage.sp
.include $ROOT/benches/stage/fixture.sp

* Warm-up of 2 us whatever the clock rate, because the bias and the output common mode of a
* discharged stage take about 1.2 us to settle at the slow corners.
.param warm={floor(2u/per)}
.csparam warm={floor(2u/per)}

* clock: the second source cancels the clock pulses of cycles warm+3 and warm+4 edge for edge and
* then rises when pulse warm+4 falls, so cycle warm+2 holds for two periods, four times its
* normal hold, and the run ends in the sampling phase that follows
Vclk clk_src clk_long pulse(0 {vdd} 0 100p 100p {0.5*per-100p} {per})
Vlong clk_long 0 pwl(0 0 {(warm+3)*per} 0 {(warm+3)*per+100p} {-vdd} {(warm+3.5)*per} {-vdd}
+ {(warm+3.5)*per+100p} 0 {(warm+4)*per} 0 {(warm+4)*per+100p} {-vdd} {(warm+4.5)*per} {-vdd}
+ {(warm+4.5)*per+100p} {vdd})

* input: -FS while the stage warms up, +FS, -FS, then +FS into the long hold
Vinp vinp_src 0 pwl(0 0.4 {warm*per+1n} 0.4 {warm*per+2n} 0.8 {(warm+1)*per+1n} 0.8 {(warm+1)*per+2n} 0.4
+ {(warm+2)*per+1n} 0.4 {(warm+2)*per+2n} 0.8)
Vinn vinn_src 0 pwl(0 0.8 {warm*per+1n} 0.8 {warm*per+2n} 0.4 {(warm+1)*per+1n} 0.4 {(warm+1)*per+2n} 0.8
+ {(warm+2)*per+1n} 0.8 {(warm+2)*per+2n} 0.4)

* logic held in reset for two cycles, DEM running, trim at mid code
Vrst rst_src 0 pwl(0 0 {2*per+20n} 0 {2*per+20.1n} {vdd})
Vfreeze freeze_src 0 0
Vtrim0 trim0_src 0 0
Vtrim1 trim1_src 0 0
Vtrim2 trim2_src 0 0
Vtrim3 trim3_src 0 {vdd}

.options method=trap reltol=1e-3
.tran 1n {(warm+4.5)*per+5n} uic
.save v(outp) v(outn) v(xstage.p1) v(xstage.p2) v(xstage.p2e) v(pos0) v(neg0)

.control
shell ln -sf $ROOT/build/logic/dem_scrambler_cosim.vvp dem_scrambler_cosim.vvp
run
let residue = v(outp) - v(outn)
let start_step = (warm+0.5)*per
let start_long = (warm+2.5)*per
meas tran read_step when v(xstage.p2e)=$&half fall=1 td=$&start_step
meas tran read_long when v(xstage.p2e)=$&half fall=1 td=$&start_long
meas tran r_step find residue at=$&read_step
meas tran r_long find residue at=$&read_long
let step_residue_v = r_step
print step_residue_v

* non-overlap of the phases in the step cycle
let start_p1 = warm*per
meas tran gap12 trig v(xstage.p1) val=$&half fall=1 td=$&start_p1 targ v(xstage.p2) val=$&half rise=1 td=$&start_p1
meas tran gap21 trig v(xstage.p2) val=$&half fall=1 td=$&start_step targ v(xstage.p1) val=$&half rise=1 td=$&start_step
let nonoverlap_ns = 1e9*min(gap12, gap21)
print nonoverlap_ns

* A dead co-simulation leaves every element at zero, so the figure is printed only once
* the logic has driven element 0 both ways.
meas tran pos0_swing pp v(pos0)
meas tran neg0_swing pp v(neg0)
if pos0_swing > swing and neg0_swing > swing
  let error_pct = 100*abs(r_step - r_long)/0.8
  print error_pct
else
  echo the logic never switched element 0, so no settling figure is printed
end
.endc
.end
