* residue around the six thresholds, six inputs from -60 to +60 mV about each
.param fs_mhz=10
.param per={1u/fs_mhz}
.csparam per={1u/fs_mhz}

.include $ROOT/circuits/subadc.sp
.include $ROOT/circuits/stage.sp
.include $ROOT/benches/stage/fixture.sp

Vclk clk_src 0 pulse(0 {vdd} 0 100p 100p {0.5*per-100p} {per})

* Each input moves 10 ns into its cycle, after the previous residue is read, so that its edge
* does not couple into that residue at its read instant.
* ten warm-up cycles, then one input a cycle: threshold -60, -36, -12, +12, +36, +60 mV
Vinp vinp_src 0 pwl(0 0.445
+ {10*per+10n} 0.445 {10*per+11n} 0.445 {11*per+10n} 0.445 {11*per+11n} 0.457 {12*per+10n} 0.457 {12*per+11n} 0.469
+ {13*per+10n} 0.469 {13*per+11n} 0.481 {14*per+10n} 0.481 {14*per+11n} 0.493 {15*per+10n} 0.493 {15*per+11n} 0.505
+ {16*per+10n} 0.505 {16*per+11n} 0.495 {17*per+10n} 0.495 {17*per+11n} 0.507 {18*per+10n} 0.507 {18*per+11n} 0.519
+ {19*per+10n} 0.519 {19*per+11n} 0.531 {20*per+10n} 0.531 {20*per+11n} 0.543 {21*per+10n} 0.543 {21*per+11n} 0.555
+ {22*per+10n} 0.555 {22*per+11n} 0.545 {23*per+10n} 0.545 {23*per+11n} 0.557 {24*per+10n} 0.557 {24*per+11n} 0.569
+ {25*per+10n} 0.569 {25*per+11n} 0.581 {26*per+10n} 0.581 {26*per+11n} 0.593 {27*per+10n} 0.593 {27*per+11n} 0.605
+ {28*per+10n} 0.605 {28*per+11n} 0.595 {29*per+10n} 0.595 {29*per+11n} 0.607 {30*per+10n} 0.607 {30*per+11n} 0.619
+ {31*per+10n} 0.619 {31*per+11n} 0.631 {32*per+10n} 0.631 {32*per+11n} 0.643 {33*per+10n} 0.643 {33*per+11n} 0.655
+ {34*per+10n} 0.655 {34*per+11n} 0.645 {35*per+10n} 0.645 {35*per+11n} 0.657 {36*per+10n} 0.657 {36*per+11n} 0.669
+ {37*per+10n} 0.669 {37*per+11n} 0.681 {38*per+10n} 0.681 {38*per+11n} 0.693 {39*per+10n} 0.693 {39*per+11n} 0.705
+ {40*per+10n} 0.705 {40*per+11n} 0.695 {41*per+10n} 0.695 {41*per+11n} 0.707 {42*per+10n} 0.707 {42*per+11n} 0.719
+ {43*per+10n} 0.719 {43*per+11n} 0.731 {44*per+10n} 0.731 {44*per+11n} 0.743 {45*per+10n} 0.743 {45*per+11n} 0.755)
Vinn vinn_src 0 pwl(0 0.755
+ {10*per+10n} 0.755 {10*per+11n} 0.755 {11*per+10n} 0.755 {11*per+11n} 0.743 {12*per+10n} 0.743 {12*per+11n} 0.731
+ {13*per+10n} 0.731 {13*per+11n} 0.719 {14*per+10n} 0.719 {14*per+11n} 0.707 {15*per+10n} 0.707 {15*per+11n} 0.695
+ {16*per+10n} 0.695 {16*per+11n} 0.705 {17*per+10n} 0.705 {17*per+11n} 0.693 {18*per+10n} 0.693 {18*per+11n} 0.681
+ {19*per+10n} 0.681 {19*per+11n} 0.669 {20*per+10n} 0.669 {20*per+11n} 0.657 {21*per+10n} 0.657 {21*per+11n} 0.645
+ {22*per+10n} 0.645 {22*per+11n} 0.655 {23*per+10n} 0.655 {23*per+11n} 0.643 {24*per+10n} 0.643 {24*per+11n} 0.631
+ {25*per+10n} 0.631 {25*per+11n} 0.619 {26*per+10n} 0.619 {26*per+11n} 0.607 {27*per+10n} 0.607 {27*per+11n} 0.595
+ {28*per+10n} 0.595 {28*per+11n} 0.605 {29*per+10n} 0.605 {29*per+11n} 0.593 {30*per+10n} 0.593 {30*per+11n} 0.581
+ {31*per+10n} 0.581 {31*per+11n} 0.569 {32*per+10n} 0.569 {32*per+11n} 0.557 {33*per+10n} 0.557 {33*per+11n} 0.545
+ {34*per+10n} 0.545 {34*per+11n} 0.555 {35*per+10n} 0.555 {35*per+11n} 0.543 {36*per+10n} 0.543 {36*per+11n} 0.531
+ {37*per+10n} 0.531 {37*per+11n} 0.519 {38*per+10n} 0.519 {38*per+11n} 0.507 {39*per+10n} 0.507 {39*per+11n} 0.495
+ {40*per+10n} 0.495 {40*per+11n} 0.505 {41*per+10n} 0.505 {41*per+11n} 0.493 {42*per+10n} 0.493 {42*per+11n} 0.481
+ {43*per+10n} 0.481 {43*per+11n} 0.469 {44*per+10n} 0.469 {44*per+11n} 0.457 {45*per+10n} 0.457 {45*per+11n} 0.445)

* logic held in reset for two cycles, DEM running, trim at mid code
Vrst rst_src 0 pwl(0 0 {2*per+20n} 0 {2*per+20.1n} {vdd})
Vfreeze freeze_src 0 0
Vtrim0 trim0_src 0 0
Vtrim1 trim1_src 0 0
Vtrim2 trim2_src 0 0
Vtrim3 trim3_src 0 {vdd}

.options method=trap reltol=1e-3
.tran 1n {46*per+5n} uic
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
