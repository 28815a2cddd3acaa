* residue settling after a full-scale step, read against a hold four times as long
.param fs_mhz=10
.param per={1u/fs_mhz}

.include $ROOT/circuits/subadc.sp
.include $ROOT/circuits/stage.sp
.include $ROOT/benches/stage/fixture.sp

* warm-up of 0.5 us whatever the clock rate, by when the output common mode is within 20 mV
.param warm={floor(0.5u/per+0.01)}

* clock: the second source cancels the clock pulses of cycles warm+3 and warm+4 edge for edge and
* then rises when pulse warm+4 falls, so cycle warm+2 holds for two periods, four times its
* normal hold, and the run ends in the sampling phase that follows
Vclk clk_src clk_long pulse(0 {vdd} 0 100p 100p {0.5*per-100p} {per})
Vlong clk_long 0 pwl(0 0 {(warm+3)*per} 0 {(warm+3)*per+100p} {-vdd} {(warm+3.5)*per} {-vdd}
+ {(warm+3.5)*per+100p} 0 {(warm+4)*per} 0 {(warm+4)*per+100p} {-vdd} {(warm+4.5)*per} {-vdd}
+ {(warm+4.5)*per+100p} {vdd})

* Each input moves 10 ns into its cycle, after the previous residue is read, so that its edge
* does not couple into that residue at its read instant.
* input: -FS while the stage warms up, +FS, -FS, then +FS into the long hold
Vinp vinp_src 0 pwl(0 0.4 {warm*per+10n} 0.4 {warm*per+11n} 0.8 {(warm+1)*per+10n} 0.8 {(warm+1)*per+11n} 0.4
+ {(warm+2)*per+10n} 0.4 {(warm+2)*per+11n} 0.8)
Vinn vinn_src 0 pwl(0 0.8 {warm*per+10n} 0.8 {warm*per+11n} 0.4 {(warm+1)*per+10n} 0.4 {(warm+1)*per+11n} 0.8
+ {(warm+2)*per+10n} 0.8 {(warm+2)*per+11n} 0.4)

* logic held in reset for two cycles, DEM running, trim at mid code
Vrst rst_src 0 pwl(0 0 {2*per+20n} 0 {2*per+20.1n} {vdd})
Vfreeze freeze_src 0 0
Vtrim0 trim0_src 0 0
Vtrim1 trim1_src 0 0
Vtrim2 trim2_src 0 0
Vtrim3 trim3_src 0 {vdd}

* rate code of the clock: 00 up to 5 MS/s, 01 up to 10, 10 up to 20, 11 above
.param rate={fs_mhz <= 5 ? 0 : (fs_mhz <= 10 ? 1 : (fs_mhz <= 20 ? 2 : 3))}
Vrate0 rate0_src 0 {vdd*(rate == 1 || rate == 3)}
Vrate1 rate1_src 0 {vdd*(rate >= 2)}
Vpd pd_src 0 0

.options method=trap reltol=1e-3 chgtol=3e-14
.tran 1n {(warm+4.5)*per+5n} 0 2n uic
.save v(outp) v(outn) v(xstage.p1) v(xstage.p2) v(xstage.p2e) v(pos0) v(neg0)

.control
shell ln -sf $ROOT/build/logic/dem_scrambler_cosim.vvp dem_scrambler_cosim.vvp
run
set wr_singlescale
set wr_vecnames
wrdata settle.dat outp outn xstage.p1 xstage.p2 xstage.p2e pos0 neg0
.endc
.end
