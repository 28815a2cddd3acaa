Comparator decision time with 1 mV overdrive

* The first run finds the thresholds of the +50 mV and +250 mV comparators with a 0.4 mV
* staircase (cycles 0 to 29). The second run then alternates the input between 1 mV above
* and 1 mV below each found threshold (cycles 30 to 33) and times lat to the SR output.

.param found3=0.05 found5=0.25

* supply and ladder references
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 50
Vrefp vrefp_src 0 0.8
Rrefp vrefp_src vrefp_ladder 50
Vrefn vrefn_src 0 0.4
Rrefn vrefn_src vrefn_ladder 50

* latch clock, rising at 50 ns
Vlat lat_src 0 pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
Rlat lat_src lat 50

Xladder 0 vrefp_ladder vrefn_ladder tp5 tp3 tp1 tn1 tn3 tn5 ladder

* threshold +50 mV
Vinp3 inp3_src 0 pwl(0 {0.6+0.025-0.003} 3u {0.6+0.025+0.003}
+ 3.001u {0.6+found3/2+0.0005} 3.1u {0.6+found3/2+0.0005} 3.101u {0.6+found3/2-0.0005}
+ 3.2u {0.6+found3/2-0.0005} 3.201u {0.6+found3/2+0.0005} 3.3u {0.6+found3/2+0.0005}
+ 3.301u {0.6+found3/2-0.0005})
Rinp3 inp3_src inp3 50
Vinn3 inn3_src 0 pwl(0 {0.6-0.025+0.003} 3u {0.6-0.025-0.003}
+ 3.001u {0.6-found3/2-0.0005} 3.1u {0.6-found3/2-0.0005} 3.101u {0.6-found3/2+0.0005}
+ 3.2u {0.6-found3/2+0.0005} 3.201u {0.6-found3/2-0.0005} 3.3u {0.6-found3/2-0.0005}
+ 3.301u {0.6-found3/2+0.0005})
Rinn3 inn3_src inn3 50
Xcomparator3 vdd 0 lat inp3 inn3 tp1 tn1 th3 thb3 comparator
Cload3 th3 0 5f

* threshold +250 mV
Vinp5 inp5_src 0 pwl(0 {0.6+0.125-0.003} 3u {0.6+0.125+0.003}
+ 3.001u {0.6+found5/2+0.0005} 3.1u {0.6+found5/2+0.0005} 3.101u {0.6+found5/2-0.0005}
+ 3.2u {0.6+found5/2-0.0005} 3.201u {0.6+found5/2+0.0005} 3.3u {0.6+found5/2+0.0005}
+ 3.301u {0.6+found5/2-0.0005})
Rinp5 inp5_src inp5 50
Vinn5 inn5_src 0 pwl(0 {0.6-0.125+0.003} 3u {0.6-0.125-0.003}
+ 3.001u {0.6-found5/2-0.0005} 3.1u {0.6-found5/2-0.0005} 3.101u {0.6-found5/2+0.0005}
+ 3.2u {0.6-found5/2+0.0005} 3.201u {0.6-found5/2-0.0005} 3.3u {0.6-found5/2-0.0005}
+ 3.301u {0.6-found5/2+0.0005})
Rinn5 inn5_src inn5 50
Xcomparator5 vdd 0 lat inp5 inn5 tp5 tn5 th5 thb5 comparator
Cload5 th5 0 5f

.tran 1n 3.45u
.save v(vdd) v(lat) v(th3) v(th5)

.control
run
meas tran supply find v(vdd) at=10n
let half = supply/2

* thresholds from the staircase
* The branch below goes by a counter, because "$output eq th3" compares the saved
* vectors th3 and th5 and is true whenever both outputs start in the same state.
let which = 3
foreach output th3 th5
  let first = 30
  let cycle = 29
  while cycle >= 0
    let sample = 140n + cycle*100n
    meas tran level find v($output) at=$&sample
    if level > half
      let first = cycle
    end
    let cycle = cycle - 1
  end
  if first = 0
    echo "comparator $output: threshold below the staircase"
    quit 1
  end
  if first = 30
    echo "comparator $output: threshold above the staircase"
    quit 1
  end
  let offset = 0.4m*first - 6m
  echo "comparator $output: threshold $&offset V from nominal"
  if which = 3
    let found3 = 0.05 + offset
  else
    let found5 = 0.25 + offset
  end
  let which = 5
end
alterparam found3 = $&found3
alterparam found5 = $&found5
reset
run
meas tran supply find v(vdd) at=10n
let half = supply/2

* lat to output, rising and falling decisions
meas tran rise3 trig v(lat) val=$&half rise=1 td=3.24u targ v(th3) val=$&half rise=1 td=3.24u
meas tran fall3 trig v(lat) val=$&half rise=1 td=3.34u targ v(th3) val=$&half fall=1 td=3.34u
meas tran rise5 trig v(lat) val=$&half rise=1 td=3.24u targ v(th5) val=$&half rise=1 td=3.24u
meas tran fall5 trig v(lat) val=$&half rise=1 td=3.34u targ v(th5) val=$&half fall=1 td=3.34u
let decision_ns = rise3
if fall3 > decision_ns
  let decision_ns = fall3
end
if rise5 > decision_ns
  let decision_ns = rise5
end
if fall5 > decision_ns
  let decision_ns = fall5
end
let decision_ns = 1e9*decision_ns
print decision_ns
.endc
.end
