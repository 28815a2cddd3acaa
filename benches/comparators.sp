Sub-ADC comparator thresholds against the ladder

* The differential input of each comparator ramps 4 mV a cycle from 58 mV below its
* nominal threshold, so cycle n (lat rising at 50 ns + n x 100 ns) samples T - 58 mV + n x 4 mV.
* The first high decision at cycle n puts the threshold 4 mV x n - 60 mV from nominal, within 2 mV.
* A comparator that is high from the first cycle or never flips reads 60 mV, which fails the row.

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

* threshold -250 mV
Vinp0 inp0_src 0 pwl(0 0.4450 3u 0.5050)
Rinp0 inp0_src inp0 50
Vinn0 inn0_src 0 pwl(0 0.7550 3u 0.6950)
Rinn0 inn0_src inn0 50
Xcomparator0 vdd 0 lat inp0 inn0 tn5 tp5 th0 thb0 comparator
Cload0 th0 0 5f

* threshold -150 mV
Vinp1 inp1_src 0 pwl(0 0.4950 3u 0.5550)
Rinp1 inp1_src inp1 50
Vinn1 inn1_src 0 pwl(0 0.7050 3u 0.6450)
Rinn1 inn1_src inn1 50
Xcomparator1 vdd 0 lat inp1 inn1 tn3 tp3 th1 thb1 comparator
Cload1 th1 0 5f

* threshold -50 mV
Vinp2 inp2_src 0 pwl(0 0.5450 3u 0.6050)
Rinp2 inp2_src inp2 50
Vinn2 inn2_src 0 pwl(0 0.6550 3u 0.5950)
Rinn2 inn2_src inn2 50
Xcomparator2 vdd 0 lat inp2 inn2 tn1 tp1 th2 thb2 comparator
Cload2 th2 0 5f

* threshold +50 mV
Vinp3 inp3_src 0 pwl(0 0.5950 3u 0.6550)
Rinp3 inp3_src inp3 50
Vinn3 inn3_src 0 pwl(0 0.6050 3u 0.5450)
Rinn3 inn3_src inn3 50
Xcomparator3 vdd 0 lat inp3 inn3 tp1 tn1 th3 thb3 comparator
Cload3 th3 0 5f

* threshold +150 mV
Vinp4 inp4_src 0 pwl(0 0.6450 3u 0.7050)
Rinp4 inp4_src inp4 50
Vinn4 inn4_src 0 pwl(0 0.5550 3u 0.4950)
Rinn4 inn4_src inn4 50
Xcomparator4 vdd 0 lat inp4 inn4 tp3 tn3 th4 thb4 comparator
Cload4 th4 0 5f

* threshold +250 mV
Vinp5 inp5_src 0 pwl(0 0.6950 3u 0.7550)
Rinp5 inp5_src inp5 50
Vinn5 inn5_src 0 pwl(0 0.5050 3u 0.4450)
Rinn5 inn5_src inn5 50
Xcomparator5 vdd 0 lat inp5 inn5 tp5 tn5 th5 thb5 comparator
Cload5 th5 0 5f

* the cycle reads below assume the 1 ns print step
.tran 1n 3.05u
.save v(th0) v(th1) v(th2) v(th3) v(th4) v(th5)

.control
run

* resample on the print step, so cycle n is read at index 140 + 100 n
linearize v(th0) v(th1) v(th2) v(th3) v(th4) v(th5)
if length(time) < 3041
  echo "transient ended early"
  quit 1
end

* first high decision of each comparator
let worst = 0
foreach output th0 th1 th2 th3 th4 th5
  let first = 30
  let cycle = 29
  while cycle >= 0
    let index = 140 + cycle*100
    let level = v($output)[index]
    if level > 0.55
      let first = cycle
    end
    let cycle = cycle - 1
  end
  let error = abs(4*first - 60)
  echo "comparator $output: first high in cycle $&first, threshold error $&error mV"
  if error > worst
    let worst = error
  end
end

let threshold_error_mv = worst
print threshold_error_mv
.endc
.end
