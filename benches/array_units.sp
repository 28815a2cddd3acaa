* array units: each DAC unit's charge against the feedback unit's, on the drawn array

* One copy of the array with its switches held static, so every unit keeps its own mismatch
* draw through the four AC runs. The summing nodes are held by ideal sources, whose AC current
* is the charge per volt that reaches them through the unit and through the wiring. Run f
* drives the feedback plates from outp/outn with every element at zero; run k puts element k
* at +1 from vrefp/vrefn, while the outputs stay on the feedback plates at DC. p1e is on, so
* the bridge nodes sit on vcmi and the trim network adds nothing to either figure.

Vdd vdd 0 {vdd}
Vrp vrefp 0 dc 0.8 ac 0
Vrn vrefn 0 dc 0.4 ac 0 180
Vcm vcm 0 0.6
Vcmi vcmi 0 0.3
Vin vin 0 0.6
Vop outp 0 dc 0.6 ac 1
Von outn 0 dc 0.6 ac 1 180
Vxp xp 0 0.3
Vxn xn 0 0.3

* switch lines that change between runs, as a gain of 0 or 1 on vdd, with their complements
Edp0 dp0 0 vdd 0 0
Edpb0 dpb0 0 vdd dp0 1
Edz0 dz0 0 vdd 0 1
Edzb0 dzb0 0 vdd dz0 1
Edp1 dp1 0 vdd 0 0
Edpb1 dpb1 0 vdd dp1 1
Edz1 dz1 0 vdd 0 1
Edzb1 dzb1 0 vdd dz1 1
Edp2 dp2 0 vdd 0 0
Edpb2 dpb2 0 vdd dp2 1
Edz2 dz2 0 vdd 0 1
Edzb2 dzb2 0 vdd dz2 1

* sampling open, p1e and the feedback switches on, no element at -1, trim code 8
X1 vdd 0 vin vin vrefp vrefn vcm vcmi xp xn outp outn 0 vdd vdd 0 0 vdd 0
+ dp0 dpb0 0 vdd dz0 dzb0 dp1 dpb1 0 vdd dz1 dzb1 dp2 dpb2 0 vdd dz2 dzb2
+ 0 vdd 0 vdd 0 vdd vdd 0 array

* The feedback gate passes 0.6 V with about 10 kohm at ss_cold, and at 1 MHz its RC took
* 0.018 % off the feedback unit's figure. At 10 kHz the imaginary part is within 1e-7 of wC.
.control
* feedback units
ac lin 1 10k 10k
let qp = imag(i(vxp))
let qn = imag(i(vxn))
set feedback = $curplot
alter @vop[acmag] = 0
alter @von[acmag] = 0
alter @vrp[acmag] = 1
alter @vrn[acmag] = 1

* element 0
alter edz0 gain = 0
alter edp0 gain = 1
ac lin 1 10k 10k
let qp = imag(i(vxp))
let qn = imag(i(vxn))
set element0 = $curplot

* element 1
alter edp0 gain = 0
alter edz0 gain = 1
alter edz1 gain = 0
alter edp1 gain = 1
ac lin 1 10k 10k
let qp = imag(i(vxp))
let qn = imag(i(vxn))
set element1 = $curplot

* element 2
alter edp1 gain = 0
alter edz1 gain = 1
alter edz2 gain = 0
alter edp2 gain = 1
ac lin 1 10k 10k
let qp = imag(i(vxp))
let qn = imag(i(vxn))
set element2 = $curplot

* each unit against its own side's feedback unit
let w = 2*pi*1e4
let feedback_ff = 0.5e15 * (abs({$feedback}.qp) + abs({$feedback}.qn)) / w
let ratios = vector(6)
let ratios[0] = {$element0}.qp / {$feedback}.qp
let ratios[1] = {$element1}.qp / {$feedback}.qp
let ratios[2] = {$element2}.qp / {$feedback}.qp
let ratios[3] = {$element0}.qn / {$feedback}.qn
let ratios[4] = {$element1}.qn / {$feedback}.qn
let ratios[5] = {$element2}.qn / {$feedback}.qn
let unit_error_pct = 100 * vecmax(abs(ratios - 1))

* Differential error of each element, both sides as the stage sums them. The trim takes out
* their mean, so what is left for DEM is each element's error about that mean.
let elements = vector(3)
let elements[0] = (ratios[0] + ratios[3]) / 2 - 1
let elements[1] = (ratios[1] + ratios[4]) / 2 - 1
let elements[2] = (ratios[2] + ratios[5]) / 2 - 1
let element_error_pct = 100 * vecmax(abs(elements))
let spread_pct = 100 * (elements[0] - mean(elements))

print feedback_ff
print unit_error_pct
print element_error_pct
print spread_pct
.endc

.end
