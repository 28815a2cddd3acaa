* decision path against p2d: clock generator and one comparator at 1 mV overdrive
.param fs_mhz=30
.param per={1u/fs_mhz}
.param warm=2
.param cycles=4
.csparam per={1u/fs_mhz}
.csparam warm={warm}
.csparam cycles={cycles}
.csparam supply={vdd}

* routed scrambler, th to pos and neg at its slow corner
.csparam scrambler=0.95n

.include $ROOT/circuits/clockgen.sp
.include $ROOT/circuits/comparator.sp

* supply ramp from 0 V over 20 ns; the run starts with every node discharged (uic)
Vdd vdd_src 0 pwl(0 0 20n {vdd})
Rdd vdd_src vdd 1

* clock through 50 ohm; p1 while it is high
Vclk clk_src 0 pulse(0 {vdd} 0 100p 100p {0.5*per-100p} {per})
Rclk clk_src clk 50
Xclock vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb p2d p2db lat latb clk_logic 0 clockgen

* The input swaps sign every cycle during hold, so each decision flips the SR latch. A systematic
* offset of the comparator takes overdrive from one direction, and the slower direction is read.
Vin inp_src inn_src pulse(-1m 1m {0.5*per+2n} 100p 100p {per-100p} {2*per})
Rin inp_src inp 50
Vcm inn_src 0 0.6
Rinn inn_src inn 50
Vrefp refp 0 0.6
Vrefn refn 0 0.6
Xcomparator vdd 0 lat inp inn refp refn th thb comparator
* the scrambler input and its wire, as in the sub-ADC
Cwire th 0 5f

.options method=trap reltol=1e-3
.tran 20p {(warm+cycles+0.5)*per} 0 20p uic
.save v(lat) v(p2) v(p2d) v(p2e) v(p1) v(p1e) v(th)

.control
run
let half = supply / 2
let slowest = 0
let margin = 1
let window = 1
let nonoverlap = 1
let lead = 1
let missing = 0
let cycle = warm
while cycle < warm + cycles
  let start = cycle * per
  let stop = start + per

  * A failed measure keeps its old value, so each one starts below the cycle and is checked.
  let lat_rise = -1
  let th_move = -1
  let p2_rise = -1
  let p1_fall = -1
  let p2d_rise = -1
  let p2e_fall = -1
  let p1e_fall = -1
  let p2_fall = -1
  meas tran lat_rise when v(lat)=$&half rise=1 from=$&start
  meas tran th_move when v(th)=$&half cross=1 from=$&lat_rise
  meas tran p1_fall when v(p1)=$&half fall=1 from=$&start
  meas tran p2_rise when v(p2)=$&half rise=1 from=$&start
  meas tran p2d_rise when v(p2d)=$&half rise=1 from=$&start
  meas tran p2e_fall when v(p2e)=$&half fall=1 from=$&p2d_rise
  meas tran p1e_fall when v(p1e)=$&half fall=1 from=$&start
  meas tran p2_fall when v(p2)=$&half fall=1 from=$&p2d_rise
  if lat_rise < start or th_move < lat_rise or p1_fall < start or p2_rise < p1_fall
    let missing = missing + 1
  end
  if p2d_rise < start or p2e_fall < p2d_rise or p2e_fall > stop + per / 2 or p1e_fall < start or p2_fall < p2e_fall
    let missing = missing + 1
  end

  * decision, its slack before p2d with the scrambler's delay, the DAC's window and the gap
  let decision = th_move - lat_rise
  if decision > slowest
    let slowest = decision
  end
  let slack = p2d_rise - th_move - scrambler
  if slack < margin
    let margin = slack
  end
  let open = p2e_fall - p2d_rise
  if open < window
    let window = open
  end
  let gap = p2_rise - p1_fall
  if gap < nonoverlap
    let nonoverlap = gap
  end
  if p1_fall - p1e_fall < lead
    let lead = p1_fall - p1e_fall
  end
  if p2_fall - p2e_fall < lead
    let lead = p2_fall - p2e_fall
  end
  let cycle = cycle + 1
end

if missing > 0
  echo "timing: $&missing cycles without every edge, no figures"
else
  let decision_ns = slowest * 1e9
  let p2d_margin_ns = margin * 1e9
  let dac_window_ns = window * 1e9
  let nonoverlap_ns = nonoverlap * 1e9
  let lead_ns = lead * 1e9
  echo "decision_ns = $&decision_ns"
  echo "p2d_margin_ns = $&p2d_margin_ns"
  echo "dac_window_ns = $&dac_window_ns"
  echo "nonoverlap_ns = $&nonoverlap_ns"
  echo "lead_ns = $&lead_ns"
end
.endc
.end
