* residue around the six thresholds, an input 12 mV either side of each
.param fs_mhz=10
.param per={1u/fs_mhz}
.csparam per={1u/fs_mhz}
* The output common mode is within 20 mV of 0.6 V by 0.5 us at every corner.
.param warm=6

.include $ROOT/circuits/subadc.sp
.include $ROOT/circuits/stage.sp
.include $ROOT/benches/stage/fixture.sp

Vclk clk_src 0 pulse(0 {vdd} 0 100p 100p {0.5*per-100p} {per})

* Each input moves 10 ns into its cycle, after the previous residue is read, so that its edge
* does not couple into that residue at its read instant.
* six warm-up cycles, then one input a cycle, 12 mV below and 12 mV above each threshold. The
* peak residue sits at these two inputs for any comparator within 36 mV of its threshold. An input
* 36 mV or more away would set it only past that, where comparator_threshold (30 mV) fails.
Vinp vinp_src 0 pwl(0 0.469
+ {(warm+1)*per+10n} 0.469 {(warm+1)*per+11n} 0.481 {(warm+2)*per+10n} 0.481 {(warm+2)*per+11n} 0.519 {(warm+3)*per+10n} 0.519 {(warm+3)*per+11n} 0.531
+ {(warm+4)*per+10n} 0.531 {(warm+4)*per+11n} 0.569 {(warm+5)*per+10n} 0.569 {(warm+5)*per+11n} 0.581 {(warm+6)*per+10n} 0.581 {(warm+6)*per+11n} 0.619
+ {(warm+7)*per+10n} 0.619 {(warm+7)*per+11n} 0.631 {(warm+8)*per+10n} 0.631 {(warm+8)*per+11n} 0.669 {(warm+9)*per+10n} 0.669 {(warm+9)*per+11n} 0.681
+ {(warm+10)*per+10n} 0.681 {(warm+10)*per+11n} 0.719 {(warm+11)*per+10n} 0.719 {(warm+11)*per+11n} 0.731)
Vinn vinn_src 0 pwl(0 0.731
+ {(warm+1)*per+10n} 0.731 {(warm+1)*per+11n} 0.719 {(warm+2)*per+10n} 0.719 {(warm+2)*per+11n} 0.681 {(warm+3)*per+10n} 0.681 {(warm+3)*per+11n} 0.669
+ {(warm+4)*per+10n} 0.669 {(warm+4)*per+11n} 0.631 {(warm+5)*per+10n} 0.631 {(warm+5)*per+11n} 0.619 {(warm+6)*per+10n} 0.619 {(warm+6)*per+11n} 0.581
+ {(warm+7)*per+10n} 0.581 {(warm+7)*per+11n} 0.569 {(warm+8)*per+10n} 0.569 {(warm+8)*per+11n} 0.531 {(warm+9)*per+10n} 0.531 {(warm+9)*per+11n} 0.519
+ {(warm+10)*per+10n} 0.519 {(warm+10)*per+11n} 0.481 {(warm+11)*per+10n} 0.481 {(warm+11)*per+11n} 0.469)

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

.options method=trap reltol=1e-3 chgtol=5e-14
.tran 1n {(warm+12)*per+5n} 0 2n uic
.save v(vinp_src) v(vinn_src) v(outp) v(outn) v(xstage.p1e) v(xstage.p2e) v(code0) v(code1) v(code2)
+ v(pos0) v(pos1) v(pos2) v(neg0) v(neg1) v(neg2)

.control
shell ln -sf $ROOT/build/logic/dem_scrambler_cosim.vvp dem_scrambler_cosim.vvp
run
set wr_singlescale
set wr_vecnames
wrdata window.dat vinp_src vinn_src outp outn xstage.p1e xstage.p2e code0 code1 code2 pos0 pos1 pos2 neg0 neg1 neg2
.endc
.end
