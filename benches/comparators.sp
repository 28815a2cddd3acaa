Sub-ADC comparator thresholds against the ladder

* Level n of a comparator's differential input is its nominal threshold T - 39 mV + n x 3 mV
* (n = 0..26), and the first level that it decides high puts its threshold 3 mV x n - 40.5 mV
* from nominal, within 1.5 mV. A comparator that is high from level 0 or never flips reads
* 40.5 mV, which fails the row.
*
* We find that level in two transients of the same run, so the mismatch draw is the same. The
* coarse pass latches levels 2, 5, ... 26 in 9 cycles. The fine pass then ramps each comparator
* 3 mV a cycle from its last low coarse level through the two levels above it, so every level
* read follows an input 3 mV lower, as in a full ramp. If a coarse high is followed by a low, or
* the fine pass decides high at the last low coarse level, every level 0..26 is read in a third
* transient instead.

* supply with on-chip decoupling, and ladder references
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 50
XCdd vdd 0 cap_cmim w=40u l=40u
Vrefp vrefp_src 0 0.8
Rrefp vrefp_src vrefp_ladder 50
Vrefn vrefn_src 0 0.4
Rrefn vrefn_src vrefn_ladder 50

* latch clock, rising at 50 ns
Vlat lat_src 0 pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
Rlat lat_src lat 50

Xladder 0 vrefp_ladder vrefn_ladder tp5 tp3 tp1 tn1 tn3 tn5 ladder

* input levels
* Latch edge k (at 50 ns + k x 100 ns) samples level start + stride x k. The values here set the
* coarse pass, and the control section changes them with alterparam and reset.
.param stride=3 start0=2 start1=2 start2=2 start3=2 start4=2 start5=2
.func differential(threshold, start, edges) {threshold - 0.039 + 0.003*(start + stride*edges)}

* In the coarse pass the ramps climb 9 mV a cycle, and this sawtooth in series with every input
* takes 6 mV of it back between latch edges and returns it in 10 ns while lat is low, 60 ns after
* each edge. Every comparator then sees the full ramp's level and 3 mV per cycle slope at its
* latch edge. The sawtooth is zero at stride 1.
.param sawtooth={0.003*(stride - 1)}
Vsawp sawp 0 pwl(0 {0.25*sawtooth} 20n {0.15*sawtooth} 110n {-0.3*sawtooth} 120n {0.15*sawtooth} r=20n)
Vsawn sawn 0 pwl(0 {-0.25*sawtooth} 20n {-0.15*sawtooth} 110n {0.3*sawtooth} 120n {-0.15*sawtooth} r=20n)

* threshold -250 mV
Vinp0 inp0_src sawp pwl(0 {0.6 + differential(-0.25, start0, -0.5)/2} 2.75u {0.6 + differential(-0.25, start0, 27)/2})
Rinp0 inp0_src inp0 50
Vinn0 inn0_src sawn pwl(0 {0.6 - differential(-0.25, start0, -0.5)/2} 2.75u {0.6 - differential(-0.25, start0, 27)/2})
Rinn0 inn0_src inn0 50
Xcomparator0 vdd 0 lat inp0 inn0 tn5 tp5 th0 thb0 comparator
Cload0 th0 0 5f

* threshold -150 mV
Vinp1 inp1_src sawp pwl(0 {0.6 + differential(-0.15, start1, -0.5)/2} 2.75u {0.6 + differential(-0.15, start1, 27)/2})
Rinp1 inp1_src inp1 50
Vinn1 inn1_src sawn pwl(0 {0.6 - differential(-0.15, start1, -0.5)/2} 2.75u {0.6 - differential(-0.15, start1, 27)/2})
Rinn1 inn1_src inn1 50
Xcomparator1 vdd 0 lat inp1 inn1 tn3 tp3 th1 thb1 comparator
Cload1 th1 0 5f

* threshold -50 mV
Vinp2 inp2_src sawp pwl(0 {0.6 + differential(-0.05, start2, -0.5)/2} 2.75u {0.6 + differential(-0.05, start2, 27)/2})
Rinp2 inp2_src inp2 50
Vinn2 inn2_src sawn pwl(0 {0.6 - differential(-0.05, start2, -0.5)/2} 2.75u {0.6 - differential(-0.05, start2, 27)/2})
Rinn2 inn2_src inn2 50
Xcomparator2 vdd 0 lat inp2 inn2 tn1 tp1 th2 thb2 comparator
Cload2 th2 0 5f

* threshold +50 mV
Vinp3 inp3_src sawp pwl(0 {0.6 + differential(0.05, start3, -0.5)/2} 2.75u {0.6 + differential(0.05, start3, 27)/2})
Rinp3 inp3_src inp3 50
Vinn3 inn3_src sawn pwl(0 {0.6 - differential(0.05, start3, -0.5)/2} 2.75u {0.6 - differential(0.05, start3, 27)/2})
Rinn3 inn3_src inn3 50
Xcomparator3 vdd 0 lat inp3 inn3 tp1 tn1 th3 thb3 comparator
Cload3 th3 0 5f

* threshold +150 mV
Vinp4 inp4_src sawp pwl(0 {0.6 + differential(0.15, start4, -0.5)/2} 2.75u {0.6 + differential(0.15, start4, 27)/2})
Rinp4 inp4_src inp4 50
Vinn4 inn4_src sawn pwl(0 {0.6 - differential(0.15, start4, -0.5)/2} 2.75u {0.6 - differential(0.15, start4, 27)/2})
Rinn4 inn4_src inn4 50
Xcomparator4 vdd 0 lat inp4 inn4 tp3 tn3 th4 thb4 comparator
Cload4 th4 0 5f

* threshold +250 mV
Vinp5 inp5_src sawp pwl(0 {0.6 + differential(0.25, start5, -0.5)/2} 2.75u {0.6 + differential(0.25, start5, 27)/2})
Rinp5 inp5_src inp5 50
Vinn5 inn5_src sawn pwl(0 {0.6 - differential(0.25, start5, -0.5)/2} 2.75u {0.6 - differential(0.25, start5, 27)/2})
Rinn5 inn5_src inn5 50
Xcomparator5 vdd 0 lat inp5 inn5 tp5 tn5 th5 thb5 comparator
Cload5 th5 0 5f

* Gear steps at reltol=1e-3 with a 5 ns maximum step, in place of the 1 ns print step, ran all
* 60 samples of tt, ss_cold and ss_hot at half the cost of reltol=1e-4. In the one sample run both
* ways, one threshold of six moved by one 3 mV step. Trapezoidal steps stopped two ss_cold samples
* and one ss_hot sample with a time step too small. With a 10 ns maximum step, 13 of 30 such
* samples read other levels. With the larger comparator, reltol=1e-3 alone stopped one ss_cold
* sample of 60 with a time step too small. A truncation tolerance of 3 (trtol, 7 by default)
* with a charge tolerance of 3e-14 ran all 60 at the same cost, and read 4 of their 360 thresholds
* one step away from reltol=5e-4, where reltol=1e-3 alone read 7 of the 354 that it finished.
.options method=gear reltol=1e-3 trtol=3 chgtol=3e-14
.save v(th0) v(th1) v(th2) v(th3) v(th4) v(th5)

.control
* Each transient runs to 50 ns + 100 ns x edges and is put on the 1 ns print step by linearize,
* so edge k is read at index 140 + 100 k, 40 ns after lat falls. A transient that stops early, or
* one that never starts and leaves the previous record current, ends the run. Its end is read
* before linearize, which stretches a stopped transient to the stop time that tran was given.

* coarse pass
tran 1n 0.95u 0 5n
if abs(time[length(time) - 1] - 0.95u) > 0.5n
  echo "coarse pass ended early"
  quit 1
end
linearize v(th0) v(th1) v(th2) v(th3) v(th4) v(th5)
set coarse = $curplot

* last low coarse level of each comparator
* Vectors belong to the plot of the transient that made them, so the state that must outlive the
* next transient is kept in the coarse plot or in the variable full.
set full = 0
let starts = vector(6)
let comparator = 0
foreach output th0 th1 th2 th3 th4 th5
  let first = 9
  let highs = 0
  let edge = 8
  while edge >= 0
    if v($output)[140 + edge*100] > 0.55
      let first = edge
      let highs = highs + 1
    end
    let edge = edge - 1
  end
  if highs < 9 - first
    echo "comparator $output: coarse levels high, then low"
    set full = 1
  end
  let starts[comparator] = 3*first - 1
  let comparator = comparator + 1
end

* fine pass, or every level
let reading = 1
while reading > 0
  let fine = 1 - $full
  alterparam stride = 1
  let comparator = 0
  while comparator < 6
    let start = {$coarse}.starts[comparator]*fine
    alterparam start$&comparator = $&start
    let comparator = comparator + 1
  end
  reset
  let stop = 50n + 100n*(27 - 24*fine)
  set finish = $&stop
  tran 1n $finish 0 5n
  if abs(time[length(time) - 1] - $finish) > 0.5n
    echo "transient ended early"
    quit 1
  end
  linearize v(th0) v(th1) v(th2) v(th3) v(th4) v(th5)

  * first high level in the new plot
  let fine = 1 - $full
  let edges = 27 - 24*fine
  let reading = 0
  let firsts = vector(6)
  let comparator = 0
  foreach output th0 th1 th2 th3 th4 th5
    let start = {$coarse}.starts[comparator]*fine
    let first = start + edges
    let edge = edges - 1
    while edge >= 0
      if v($output)[140 + edge*100] > 0.55
        let first = start + edge
      end
      let edge = edge - 1
    end
    if fine > 0
      if first < start + 1
        echo "comparator $output: high at its last low coarse level"
        let reading = 1
      end
    end
    if first > 27
      let first = 27
    end
    let firsts[comparator] = first
    let comparator = comparator + 1
  end
  if reading > 0
    set full = 1
  end
end
if $full > 0
  echo "every level read"
end

* first high level of each comparator
* The line still says cycle, as in the full ramp, because the datasheet's plots parse it.
let worst = 0
let shifts = vector(6)
let comparator = 0
foreach output th0 th1 th2 th3 th4 th5
  let first = firsts[comparator]
  let shifts[comparator] = 3*first - 40.5
  let error = abs(shifts[comparator])
  echo "comparator $output: first high in cycle $&first, threshold error $&error mV"
  if error > worst
    let worst = error
  end
  let comparator = comparator + 1
end

* signed errors, for the mean and sigma over the samples
let threshold_shift0_mv = shifts[0]
let threshold_shift1_mv = shifts[1]
let threshold_shift2_mv = shifts[2]
let threshold_shift3_mv = shifts[3]
let threshold_shift4_mv = shifts[4]
let threshold_shift5_mv = shifts[5]
print threshold_shift0_mv threshold_shift1_mv threshold_shift2_mv
print threshold_shift3_mv threshold_shift4_mv threshold_shift5_mv

let threshold_error_mv = worst
print threshold_error_mv
.endc
.end
