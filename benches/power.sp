* supply power at the rate set by fs_mhz, over whole cycles after a 0.5 us warm-up
.param fs_mhz=10
.param per={1u/fs_mhz}

* warm-up of at least 0.5 us in whole cycles, by when the output common mode has settled from
* power-up
.param warm={ceil(0.5u/per-0.01)}
.param cycles=8
.csparam per={per}
.csparam warm={warm}
.csparam cycles={cycles}
.csparam vdd_set={vdd}
.csparam half={vdd/2}
.csparam swing={0.8*vdd}

.include $ROOT/circuits/subadc.sp
.include $ROOT/circuits/stage.sp
.include $ROOT/benches/stage/fixture.sp

Vclk clk_src 0 pulse(0 {vdd} 0 100p 100p {0.5*per-100p} {per})

* input ramp over 97.5 % of full scale across the cycles measured, so every code is met
Vinp vinp_src 0 pwl(0 0.405 {(warm+0.5)*per} 0.405 {(warm+cycles-0.5)*per} 0.795)
Vinn vinn_src 0 pwl(0 0.795 {(warm+0.5)*per} 0.795 {(warm+cycles-0.5)*per} 0.405)

* logic held in reset for two cycles, DEM running, trim at mid code
Vrst rst_src 0 pwl(0 0 {2*per+20n} 0 {2*per+20.1n} {vdd})
Vfreeze freeze_src 0 0
Vtrim0 trim0_src 0 0
Vtrim1 trim1_src 0 0
Vtrim2 trim2_src 0 0
Vtrim3 trim3_src 0 {vdd}

* rate code of the clock: 00 up to 5 MS/s, 01 up to 10, 10 up to 20, 11 above
.param rate={fs_mhz <= 5 ? 0 : (fs_mhz <= 10 ? 1 : (fs_mhz <= 20 ? 2 : 3))}
Vrate0 rate0_src 0 {vdd*(rate == 1 || rate == 3)}
Vrate1 rate1_src 0 {vdd*(rate >= 2)}
Vpd pd_src 0 0

.options method=trap reltol=1e-3 chgtol=3e-14
.tran 1n {(warm+cycles)*per+5n} 0 2n uic
.save v(outp) v(outn) v(xstage.p2e) v(pos0) v(pos1) v(pos2) i(vdd)

.control
shell ln -sf $ROOT/build/logic/dem_scrambler_cosim.vvp dem_scrambler_cosim.vvp
run

let window_start = warm*per
let window_stop = (warm + cycles)*per
meas tran idd avg i(vdd) from=$&window_start to=$&window_stop
let power_mw = -1e3*idd*vdd_set

* output common mode at every read of the cycles measured
* A failed measure keeps its old value, so each read must fall inside its own cycle.
let cm_error = abs((v(outp) + v(outn))/2 - 0.6)
let worst = 0
let misread = 0
let cycle = 0
while cycle < cycles
  let read_from = window_start + (cycle + 0.5)*per
  let read_time = 0
  meas tran read_time when v(xstage.p2e)=$&half fall=1 td=$&read_from
  if read_time < read_from or read_time > read_from + per
    let misread = misread + 1
  end
  meas tran cm_read find cm_error at=$&read_time
  if cm_read > worst
    let worst = cm_read
  end
  let cycle = cycle + 1
end
let cm_error_mv = 1e3*worst

* The common mode is printed and judges nothing here. A dead co-simulation leaves every element
* at zero, so the power is printed only once the logic has driven some element positive.
meas tran pos0_swing pp v(pos0)
meas tran pos1_swing pp v(pos1)
meas tran pos2_swing pp v(pos2)
if misread > 0
  echo p2e did not fall in every cycle measured, so no power is printed
else
  if pos0_swing > swing or pos1_swing > swing or pos2_swing > swing
    print cm_error_mv
    print power_mw
  else
    echo the logic never drove an element, so no power is printed
  end
end
.endc
.end
