* bias start-up from a supply ramp with every node discharged

* supply ramp over 1 us through 50 ohm
Vdd vdd_src 0 pwl(0 0 1u {vdd})
Rdd vdd_src vdd 50

* The probe source carries the reference branch current.
Vprobe vdd iref_probe 0
Xbias vdd 0 vbp vbn vcmref vcmi iref_probe 0 vdd bias

* OTA as the load of the bias lines, inputs at vcmi and cmc at its nominal vcmref
* legs of the 10 MS/s rate on
Xota vdd 0 vcmi vcmi outp outn vcmref vbp 0 vdd vdd 0 vdd 0 0 vdd 0 vdd ota
XLP1 outp 0 cap_cmim w=11.55u l=11.55u
XLP2 outp 0 cap_cmim w=11.55u l=11.55u
XLN1 outn 0 cap_cmim w=11.55u l=11.55u
XLN2 outn 0 cap_cmim w=11.55u l=11.55u

.tran 20n 20u uic

.control
save i(vprobe)
run
let iref = i(vprobe)
let t = time
let npts = length(t)
let ifinal = iref[npts - 1]

* last time the current is outside 10 % of its final value
let k = npts - 1
let last = -1
while k >= 0
  if last < 0
    if abs(iref[k] - ifinal) > 0.1 * abs(ifinal)
      let last = k
    end
  end
  let k = k - 1
end
let iref_ua = ifinal * 1e6
echo "iref_ua = $&iref_ua"
if ifinal > 0
  if last < npts - 1
    let time_us = t[last + 1] * 1e6
    echo "time_us = $&time_us"
  else
    echo "reference current still moving at the end of the run"
  end
else
  echo "no reference current at the end of the run"
end
.endc
.end
