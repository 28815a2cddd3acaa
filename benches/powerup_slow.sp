* output common mode after a slow supply ramp, from a discharged supply
.param fs_mhz=10
.param per={1u/fs_mhz}
.param ramp=10u
.param first_cycle={floor(ramp/per + 0.5) + 5}
.csparam per={1u/fs_mhz}
.csparam ramp={ramp}
.csparam first_cycle={first_cycle}
.csparam vdd_final={vdd}
.csparam half={vdd/2}
.csparam swing={0.8*vdd}

.include $ROOT/circuits/subadc.sp
.include $ROOT/circuits/stage.sp
.include $ROOT/benches/stage/fixture.sp

Vclk clk_src 0 pulse(0 {vdd} 0 100p 100p {0.5*per-100p} {per})

* constant +80 mV, so D = +1 and the scrambler moves one element each cycle
Vinp vinp_src 0 0.64
Vinn vinn_src 0 0.56

* logic held in reset for two cycles, DEM running, trim at mid code
Vrst rst_src 0 pwl(0 0 {2*per+20n} 0 {2*per+20.1n} {vdd})
Vfreeze freeze_src 0 0
Vtrim0 trim0_src 0 0
Vtrim1 trim1_src 0 0
Vtrim2 trim2_src 0 0
Vtrim3 trim3_src 0 {vdd}

* rate code 01, 10 MS/s
Vrate0 rate0_src 0 {vdd}
Vrate1 rate1_src 0 0
Vpd pd_src 0 0

.options method=trap reltol=1e-3 chgtol=3e-14
.tran 1n {(first_cycle + 5)*per + 5n} 0 2n uic
.save v(outp) v(outn) v(xstage.p2e) v(pos0) v(pos1) v(pos2) v(vdd)

.control
* The fixture ramps Vdd over 100 ns for every stage bench, so only this run stretches it.
alter @vdd[pwl] = [ 0 0 $&ramp $&vdd_final ]

shell ln -sf $ROOT/build/logic/dem_scrambler_cosim.vvp dem_scrambler_cosim.vvp
run

* supply at half the ramp, to show the stretched ramp took
let ramp_middle = 0.5*ramp
meas tran vdd_middle find v(vdd) at=$&ramp_middle
let ramp_error = abs(vdd_middle - half)

* common-mode error, read over the second half of every hold phase
let cm_error = abs((v(outp) + v(outn))/2 - 0.6)
let phase = time - per*floor(time/per)
* p2e falls just after the period boundary, so the window wraps past it.
let reading = (v(xstage.p2e) gt half) * ((phase gt 0.75*per) + (phase lt 0.25*per))
let late = reading * (cm_error gt 0.02)
let cm_time_us = 1e6*vecmax(time*late)

* error at the ends of six cycles from five cycles after the supply is final
* A failed measure keeps its old value, so each read must fall inside its own cycle.
let worst = 0
let misread = 0
let cycle = first_cycle
let last_cycle = first_cycle + 5
while cycle <= last_cycle
  let start = (cycle - 0.5)*per
  let read_time = 0
  meas tran read_time when v(xstage.p2e)=$&half fall=1 td=$&start
  if read_time < start or read_time > start + per
    let misread = misread + 1
  end
  meas tran cm_read find cm_error at=$&read_time
  if cm_read > worst
    let worst = cm_read
  end
  let cycle = cycle + 1
end
let cm_error_mv = 1e3*worst

* A dead co-simulation leaves every element at zero, so the figures are printed only once
* the logic has driven some element positive.
meas tran pos0_swing pp v(pos0)
meas tran pos1_swing pp v(pos1)
meas tran pos2_swing pp v(pos2)
if ramp_error > 0.05*half
  echo the supply was not at half its level halfway up the ramp, so no common-mode figure is printed
else
  if misread > 0
    echo p2e did not fall in every cycle read, so no common-mode figure is printed
  else
    if pos0_swing > swing or pos1_swing > swing or pos2_swing > swing
      print cm_time_us
      print cm_error_mv
    else
      echo the logic never drove an element, so no common-mode figure is printed
    end
  end
end
.endc
.end
