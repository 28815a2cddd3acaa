Sub-ADC comparator thresholds against the ladder

* The differential input of each comparator ramps 3 mV a cycle from 39 mV below its nominal
* threshold, so cycle n (lat rising at 50 ns + n x 100 ns) samples T - 39 mV + n x 3 mV. The first
* high decision at cycle n puts the threshold 3 mV x n - 40.5 mV from nominal, within 1.5 mV.
* A comparator that is high from the first cycle or never flips reads 40.5 mV, which fails the row.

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
Vinp0 inp0_src 0 pwl(0 0.45475 2.75u 0.49600)
Rinp0 inp0_src inp0 50
Vinn0 inn0_src 0 pwl(0 0.74525 2.75u 0.70400)
Rinn0 inn0_src inn0 50
Xcomparator0 vdd 0 lat inp0 inn0 tn5 tp5 th0 thb0 comparator
Cload0 th0 0 5f

* threshold -150 mV
Vinp1 inp1_src 0 pwl(0 0.50475 2.75u 0.54600)
Rinp1 inp1_src inp1 50
Vinn1 inn1_src 0 pwl(0 0.69525 2.75u 0.65400)
Rinn1 inn1_src inn1 50
Xcomparator1 vdd 0 lat inp1 inn1 tn3 tp3 th1 thb1 comparator
Cload1 th1 0 5f

* threshold -50 mV
Vinp2 inp2_src 0 pwl(0 0.55475 2.75u 0.59600)
Rinp2 inp2_src inp2 50
Vinn2 inn2_src 0 pwl(0 0.64525 2.75u 0.60400)
Rinn2 inn2_src inn2 50
Xcomparator2 vdd 0 lat inp2 inn2 tn1 tp1 th2 thb2 comparator
Cload2 th2 0 5f

* threshold +50 mV
Vinp3 inp3_src 0 pwl(0 0.60475 2.75u 0.64600)
Rinp3 inp3_src inp3 50
Vinn3 inn3_src 0 pwl(0 0.59525 2.75u 0.55400)
Rinn3 inn3_src inn3 50
Xcomparator3 vdd 0 lat inp3 inn3 tp1 tn1 th3 thb3 comparator
Cload3 th3 0 5f

* threshold +150 mV
Vinp4 inp4_src 0 pwl(0 0.65475 2.75u 0.69600)
Rinp4 inp4_src inp4 50
Vinn4 inn4_src 0 pwl(0 0.54525 2.75u 0.50400)
Rinn4 inn4_src inn4 50
Xcomparator4 vdd 0 lat inp4 inn4 tp3 tn3 th4 thb4 comparator
Cload4 th4 0 5f

* threshold +250 mV
Vinp5 inp5_src 0 pwl(0 0.70475 2.75u 0.74600)
Rinp5 inp5_src inp5 50
Vinn5 inn5_src 0 pwl(0 0.49525 2.75u 0.45400)
Rinn5 inn5_src inn5 50
Xcomparator5 vdd 0 lat inp5 inn5 tp5 tn5 th5 thb5 comparator
Cload5 th5 0 5f

* Gear steps at reltol=1e-3 with a 5 ns maximum step, in place of the 1 ns print step, ran all
* 60 samples of tt, ss_cold and ss_hot at half the cost of reltol=1e-4. In the one sample run both
* ways, one threshold of six moved by one 3 mV step. Trapezoidal steps stopped two ss_cold samples
* and one ss_hot sample with a time step too small.
* the cycle reads below assume the 1 ns print step, onto which linearize puts the record
.options method=gear reltol=1e-3
.tran 1n 2.75u 0 5n
.save v(th0) v(th1) v(th2) v(th3) v(th4) v(th5)

.control
run

* resample on the print step, so cycle n is read at index 140 + 100 n
linearize v(th0) v(th1) v(th2) v(th3) v(th4) v(th5)
if length(time) < 2741
  echo "transient ended early"
  quit 1
end

* first high decision of each comparator
let worst = 0
foreach output th0 th1 th2 th3 th4 th5
  let first = 27
  let cycle = 26
  while cycle >= 0
    let index = 140 + cycle*100
    let level = v($output)[index]
    if level > 0.55
      let first = cycle
    end
    let cycle = cycle - 1
  end
  let error = abs(3*first - 40.5)
  echo "comparator $output: first high in cycle $&first, threshold error $&error mV"
  if error > worst
    let worst = error
  end
end

let threshold_error_mv = worst
print threshold_error_mv
.endc
.end
