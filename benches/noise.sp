* hold-phase noise of the OTA with its CMFB and the array, and the sampling capacitance per side

* ngspice has no periodic noise analysis and its devices are silent in transient, so the stage's
* noise is an estimate: the OTA's hold-phase output noise from .noise with the loop closed, plus
* the 2kT/C that the sampling network leaves (benches/noise_post.py adds them up).

* supply through 1 ohm, as in the stage's fixture, references and hold-phase clocks through 50 ohm
* Through 50 ohm the supply lost 75 mV at 30 MS/s, where the OTA draws 1.5 mA.
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 1
Vrp vrefp_src 0 0.8
Rrp vrefp_src vrefp 50
Vrn vrefn_src 0 0.4
Rrn vrefn_src vrefn 50
Vcm vcm_src 0 0.6
Rcm vcm_src vcm 50
Vin vin_src 0 0.6
Rinp vin_src vinp 50
Rinn vin_src vinn 50
Vlow low_src 0 0
Rlow low_src low 50
Vhigh high_src 0 {vdd}
Rhigh high_src high 50

* blocks, with the hold loop closed
* Vnz is a 0 V source in the OTA's positive input, which .noise needs as its input.
* rate code (01 is 10 MS/s) and power-down off
.param rate=1
Vrate0 rate0 0 {vdd*(rate == 1 || rate == 3)}
Vrate1 rate1 0 {vdd*(rate >= 2)}
Xmodes vdd 0 rate0 rate1 low pdi pdb l0 l0b l1 l1b l2 l2b l3 l3b modes
Xbias vdd 0 vbp vbn vcmref vcmi vdd low high bias
Xota vdd 0 ota_inp xp outp outn cmc vbp low high l0 l0b l1 l1b l2 l2b l3 l3b ota
Vnz ota_inp xn dc 0 ac 1
Xcmfb vdd 0 outp outn vcm vcmref cmc low high high low cmfb

* array in hold: sampling and reset switches open, feedback units closed, every DAC element at
* VCM, trim code 8
Xarray vdd 0 vinp vinn vrefp vrefn vcm vcmi xp xn outp outn low high low low low high low
+ low high low high high low low high low high high low low high low high high low
+ low high low high low high high low array
* estimated wire load on x
Cwxp xp 0 10f
Cwxn xn 0 10f

* next stage, two 100 fF units per side
XLP1 outp 0 cap_cmim w=8.17u l=8.17u
XLP2 outp 0 cap_cmim w=8.17u l=8.17u
XLN1 outn 0 cap_cmim w=8.17u l=8.17u
XLN2 outn 0 cap_cmim w=8.17u l=8.17u
* estimated comparator input and wire load
Cwop outp 0 60f
Cwon outn 0 60f

* operating point that the p1 reset leaves, as in the loop bench
* The 1 TH inductors hold x and the bridge nodes at vcmi, the outputs at vcm and cmc at vcmref
* for DC and are open over the noise band.
Lxp xp vcmi 1T
Lxn xn vcmi 1T
Lbp xarray.bp vcmi 1T
Lbn xarray.bn vcmi 1T
Lop outp mid 1T
Lon outn mid 1T
Lcm mid vcm 1T
Lcmc cmc vcmref 1T

* sampling capacitance per side
* Four kit units of the array's size, driven on their own, give the model's capacitance at this
* corner. They are apart from the stage, and a capacitor makes no noise.
Vcs cs 0 dc 0 ac 1
XCS0 cs 0 cap_cmim w=11.55u l=11.55u
XCS1 cs 0 cap_cmim w=11.55u l=11.55u
XCS2 cs 0 cap_cmim w=11.55u l=11.55u
XCS3 cs 0 cap_cmim w=11.55u l=11.55u

.nodeset v(vbp)=0.64 v(vbn)=0.36 v(vcmref)=0.63 v(vcmi)=0.30 v(xbias.vg)=0.72 v(xbias.rs)=0.084
.nodeset v(xota.tail)=0.74 v(xota.o1a)=0.40 v(xota.o1b)=0.40 v(xota.cm1)=0.40
.nodeset v(xota.vcasn)=0.54 v(xota.xleg0.ca)=0.19 v(xota.xleg0.cb)=0.19 v(xota.xleg0.da)=0.19
.nodeset v(xota.xleg0.db)=0.19 v(xota.xleg0.rc)=0.16 v(xota.xleg1.ca)=0.19 v(xota.xleg1.cb)=0.19
.nodeset v(xota.xleg1.da)=0.19 v(xota.xleg1.db)=0.19 v(xota.xleg1.rc)=0.16
.nodeset v(xota.ra1)=0.40 v(xota.ra2)=0.40 v(xota.ra3)=0.40 v(xota.ra4)=0.40 v(xota.ra5)=0.40
.nodeset v(xota.ra6)=0.40 v(xota.ra7)=0.40 v(xota.rb1)=0.40 v(xota.rb2)=0.40 v(xota.rb3)=0.40
.nodeset v(xota.rb4)=0.40 v(xota.rb5)=0.40 v(xota.rb6)=0.40 v(xota.rb7)=0.40
.nodeset v(outp)=0.60 v(outn)=0.60 v(cmc)=0.63 v(xn)=0.30 v(xp)=0.30
.nodeset v(xcmfb.ready)=1.09 v(xcmfb.start)=0 v(xcmfb.startb)=1.17

.control
* KLU breaks .noise, so the deck keeps the default sparse solver, and the post script fails
* a log in which ngspice chose KLU.
set wr_singlescale
set wr_vecnames

* sampling capacitance, from the probe's current at 1 MHz
ac lin 1 1meg 1meg
let sample_cap_ff = 1e15 * mag(i(vcs)) / (2 * pi * 1e6)
echo "sample_cap_ff = $&sample_cap_ff"
wrdata sample_cap.dat sample_cap_ff

* differential output noise density
* The kit's rppd makes thermal noise in .noise: a 99 kohm rppd alone read 40.6 nV/rtHz at
* 1 kHz, against 40.5 from 4kTR.
* The sweep starts at 10 kHz for the reason given in the loop bench: below a few kHz the
* leakage of the floating x nodes, which the stage resets every cycle, shapes the loop.
noise v(outp, outn) vnz dec 20 10k 10g 1
setplot noise1
wrdata noise.dat onoise_spectrum

* each device's density, for the breakdown
* One point per summary keeps every device's density in noise1. The post script integrates those,
* because the integrated noise2 plot's per-device values are wrong with the kit's OSDI devices
* (their squares add up to about 20 times the output's).
set filetype=ascii
write noise1.raw all
.endc
.end
