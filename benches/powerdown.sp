* supply current in power-down and wake-up, from power-up, while clocked and after a short pulse
.param fs_mhz=10
.param per={1u/fs_mhz}

* pd held in the first two cases for 1 us and at least eight cycles, the current read in the
* second half; the stage runs for 1.2 us and at least 16 cycles after each release
.param held={max(1u,8*per)}
.param awake={max(1.2u,16*per)}
.param pulse=100n

.include $ROOT/circuits/subadc.sp
.include $ROOT/circuits/stage.sp
.include $ROOT/benches/stage/fixture.sp

* pd edges, in whole cycles plus a phase
* The first release falls in the middle of sampling, the other edges in the middle of hold.
.param release1={floor(held/per+0.5)*per+0.25*per}
.param down2={release1+floor(awake/per+0.5)*per+0.5*per}
.param release2={down2+floor(held/per+0.5)*per}
.param down3={release2+floor(awake/per+0.5)*per}
.param release3={down3+pulse}
.param finish={release3+floor(awake/per+0.5)*per+0.25*per}

Vclk clk_src 0 pulse(0 {vdd} 0 100p 100p {0.5*per-100p} {per})

* pd rises with the supply, so the stage powers up into power-down
Vpd pd_src 0 pwl(0 0 100n {vdd} {release1} {vdd} {release1+100p} 0
+ {down2} 0 {down2+100p} {vdd} {release2} {vdd} {release2+100p} 0
+ {down3} 0 {down3+100p} {vdd} {release3} {vdd} {release3+100p} 0)

* constant +80 mV, so D = +1 and the scrambler moves one element each cycle
Vinp vinp_src 0 0.64
Vinn vinn_src 0 0.56

* logic held in reset for two cycles after the first release, DEM running, trim at mid code
* rst_n starts low, so the co-simulated scrambler sees no falling edge and resets only on an edge
* of clk_logic, which stands still in power-down.
Vrst rst_src 0 pwl(0 0 {release1+2*per+20n} 0 {release1+2*per+20.1n} {vdd})
Vfreeze freeze_src 0 0
Vtrim0 trim0_src 0 0
Vtrim1 trim1_src 0 0
Vtrim2 trim2_src 0 0
Vtrim3 trim3_src 0 {vdd}

* rate code of the clock: 00 up to 5 MS/s, 01 up to 10, 10 up to 20, 11 above
.param rate={fs_mhz <= 5 ? 0 : (fs_mhz <= 10 ? 1 : (fs_mhz <= 20 ? 2 : 3))}
Vrate0 rate0_src 0 {vdd*(rate == 1 || rate == 3)}
Vrate1 rate1_src 0 {vdd*(rate >= 2)}

.options method=trap reltol=1e-3 chgtol=3e-14
.tran 1n {finish} 0 2n uic
.save v(outp) v(outn) v(vinp_src) v(vinn_src) v(clk) v(pd) v(xstage.p2e) v(pos0) v(pos1) v(pos2) i(vdd)

.control
shell ln -sf $ROOT/build/logic/dem_scrambler_cosim.vvp dem_scrambler_cosim.vvp
run
let supply = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata powerdown.dat outp outn vinp_src vinn_src clk pd xstage.p2e pos0 pos1 pos2 supply
.endc
.end
