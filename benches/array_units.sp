* array units: each DAC unit's charge against the feedback unit's, per side, on the drawn array

* Four copies of the array, each with its switches held static: copy f drives the feedback
* plates from outp/outn, copy k applies +1 on element k from vrefp/vrefn, and every other
* plate sits on a DC source. The summing nodes are held by ideal sources, whose AC current
* is the charge per volt that reaches them through the unit and through the wiring. p1e is
* on, so the bridge nodes sit on vcmi and the trim network adds nothing to either figure.

Vdd vdd 0 {vdd}
Vrp vrefp 0 0.8
Vrn vrefn 0 0.4
Vcm vcm 0 0.6
Vcmi vcmi 0 0.3
Vin vin 0 0.6
Vout out 0 0.6

* feedback plates driven differentially
Vopf outpf 0 dc 0.6 ac 1
Vonf outnf 0 dc 0.6 ac 1 180
Vxpf xpf 0 0.3
Vxnf xnf 0 0.3
Xf vdd 0 vin vin vrefp vrefn vcm vcmi xpf xnf outpf outnf 0 vdd vdd 0 0 vdd 0
+ 0 vdd 0 vdd vdd 0 0 vdd 0 vdd vdd 0 0 vdd 0 vdd vdd 0
+ 0 vdd 0 vdd 0 vdd vdd 0 array

* element 0 at +1
Vrp0 vrefp0 0 dc 0.8 ac 1
Vrn0 vrefn0 0 dc 0.4 ac 1 180
Vxp0 xp0 0 0.3
Vxn0 xn0 0 0.3
X0 vdd 0 vin vin vrefp0 vrefn0 vcm vcmi xp0 xn0 out out 0 vdd vdd 0 0 vdd 0
+ vdd 0 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 0 vdd 0 vdd vdd 0
+ 0 vdd 0 vdd 0 vdd vdd 0 array

* element 1 at +1
Vrp1 vrefp1 0 dc 0.8 ac 1
Vrn1 vrefn1 0 dc 0.4 ac 1 180
Vxp1 xp1 0 0.3
Vxn1 xn1 0 0.3
X1 vdd 0 vin vin vrefp1 vrefn1 vcm vcmi xp1 xn1 out out 0 vdd vdd 0 0 vdd 0
+ 0 vdd 0 vdd vdd 0 vdd 0 0 vdd 0 vdd 0 vdd 0 vdd vdd 0
+ 0 vdd 0 vdd 0 vdd vdd 0 array

* element 2 at +1
Vrp2 vrefp2 0 dc 0.8 ac 1
Vrn2 vrefn2 0 dc 0.4 ac 1 180
Vxp2 xp2 0 0.3
Vxn2 xn2 0 0.3
X2 vdd 0 vin vin vrefp2 vrefn2 vcm vcmi xp2 xn2 out out 0 vdd vdd 0 0 vdd 0
+ 0 vdd 0 vdd vdd 0 0 vdd 0 vdd vdd 0 vdd 0 0 vdd 0 vdd
+ 0 vdd 0 vdd 0 vdd vdd 0 array

* The feedback gate passes 0.6 V with about 10 kohm at ss_cold, and at 1 MHz its RC took
* 0.018 % off the feedback unit's figure. At 10 kHz the imaginary part is within 1e-7 of wC.
.control
ac lin 1 10k 10k
let w = 2*pi*1e4
let feedback_ff = 0.5e15 * (abs(imag(i(vxpf))) + abs(imag(i(vxnf)))) / w
let errors = vector(6)
let errors[0] = abs(imag(i(vxp0)) / imag(i(vxpf)) - 1)
let errors[1] = abs(imag(i(vxp1)) / imag(i(vxpf)) - 1)
let errors[2] = abs(imag(i(vxp2)) / imag(i(vxpf)) - 1)
let errors[3] = abs(imag(i(vxn0)) / imag(i(vxnf)) - 1)
let errors[4] = abs(imag(i(vxn1)) / imag(i(vxnf)) - 1)
let errors[5] = abs(imag(i(vxn2)) / imag(i(vxnf)) - 1)
let unit_error_pct = 100 * vecmax(errors)
print feedback_ff
print unit_error_pct
.endc

.end
