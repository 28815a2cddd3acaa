* flip-around MDAC capacitor array with DAC, bridged trim and reset switches
.subckt array vdd vss vinp vinn vrefp vrefn vcm vcmi xp xn outp outn p1 p1b p1e bootp bootn p2 p2b
+ dp0 dpb0 dn0 dnb0 dz0 dzb0 dp1 dpb1 dn1 dnb1 dz1 dzb1 dp2 dpb2 dn2 dnb2 dz2 dzb2
+ t0 tb0 t1 tb1 t2 tb2 t3 tb3

* cap_cmim's MINUS pin is the Metal5 plate, which sits closer to the substrate, so it goes
* on the driven bottom plate and PLUS on the summing node.

* main units, p side
XCP0 xp ep0 cap_cmim w=11.55u l=11.55u
XCP1 xp ep1 cap_cmim w=11.55u l=11.55u
XCP2 xp ep2 cap_cmim w=11.55u l=11.55u
XCP3 xp bfp cap_cmim w=11.55u l=11.55u

* input sampling, p side
* NMOS gates on the bootstrapped line, which holds them about VDD above the input in p1
XMSP0N ep0 bootp vinp vss sg13_lv_nmos w=2u l=0.13u
XMSP0P ep0 p1b vinp vdd sg13_lv_pmos w=4u l=0.13u
XMSP1N ep1 bootp vinp vss sg13_lv_nmos w=2u l=0.13u
XMSP1P ep1 p1b vinp vdd sg13_lv_pmos w=4u l=0.13u
XMSP2N ep2 bootp vinp vss sg13_lv_nmos w=2u l=0.13u
XMSP2P ep2 p1b vinp vdd sg13_lv_pmos w=4u l=0.13u
XMSP3N bfp bootp vinp vss sg13_lv_nmos w=2u l=0.13u
XMSP3P bfp p1b vinp vdd sg13_lv_pmos w=4u l=0.13u

* summing node and bridge reset, p side
XMRPX xp p1e vcmi vss sg13_lv_nmos w=4u l=0.13u
XMRPB bp p1e vcmi vss sg13_lv_nmos w=0.5u l=0.13u

* feedback unit to its own output, p side
* inside the hold loop, so kept near 150 ohm
XMFPN bfp p2 outp vss sg13_lv_nmos w=4u l=0.13u
XMFPP bfp p2b outp vdd sg13_lv_pmos w=8u l=0.13u

* DAC elements, p side
* VREFP through PMOS and VREFN through NMOS, both with over 0.2 V overdrive at ss_cold
XMDP0H ep0 dpb0 vrefp vdd sg13_lv_pmos w=4u l=0.13u
XMDP0L ep0 dn0 vrefn vss sg13_lv_nmos w=3u l=0.13u
XMDP0ZN ep0 dz0 vcm vss sg13_lv_nmos w=2u l=0.13u
XMDP0ZP ep0 dzb0 vcm vdd sg13_lv_pmos w=4u l=0.13u
XMDP1H ep1 dpb1 vrefp vdd sg13_lv_pmos w=4u l=0.13u
XMDP1L ep1 dn1 vrefn vss sg13_lv_nmos w=3u l=0.13u
XMDP1ZN ep1 dz1 vcm vss sg13_lv_nmos w=2u l=0.13u
XMDP1ZP ep1 dzb1 vcm vdd sg13_lv_pmos w=4u l=0.13u
XMDP2H ep2 dpb2 vrefp vdd sg13_lv_pmos w=4u l=0.13u
XMDP2L ep2 dn2 vrefn vss sg13_lv_nmos w=3u l=0.13u
XMDP2ZN ep2 dz2 vcm vss sg13_lv_nmos w=2u l=0.13u
XMDP2ZP ep2 dzb2 vcm vdd sg13_lv_pmos w=4u l=0.13u

* main units, n side
XCN0 xn en0 cap_cmim w=11.55u l=11.55u
XCN1 xn en1 cap_cmim w=11.55u l=11.55u
XCN2 xn en2 cap_cmim w=11.55u l=11.55u
XCN3 xn bfn cap_cmim w=11.55u l=11.55u

* input sampling, n side
* NMOS gates on the bootstrapped line, which holds them about VDD above the input in p1
XMSN0N en0 bootn vinn vss sg13_lv_nmos w=2u l=0.13u
XMSN0P en0 p1b vinn vdd sg13_lv_pmos w=4u l=0.13u
XMSN1N en1 bootn vinn vss sg13_lv_nmos w=2u l=0.13u
XMSN1P en1 p1b vinn vdd sg13_lv_pmos w=4u l=0.13u
XMSN2N en2 bootn vinn vss sg13_lv_nmos w=2u l=0.13u
XMSN2P en2 p1b vinn vdd sg13_lv_pmos w=4u l=0.13u
XMSN3N bfn bootn vinn vss sg13_lv_nmos w=2u l=0.13u
XMSN3P bfn p1b vinn vdd sg13_lv_pmos w=4u l=0.13u

* summing node and bridge reset, n side
XMRNX xn p1e vcmi vss sg13_lv_nmos w=4u l=0.13u
XMRNB bn p1e vcmi vss sg13_lv_nmos w=0.5u l=0.13u

* feedback unit to its own output, n side
* inside the hold loop, so kept near 150 ohm
XMFNN bfn p2 outn vss sg13_lv_nmos w=4u l=0.13u
XMFNP bfn p2b outn vdd sg13_lv_pmos w=8u l=0.13u

* DAC elements, n side
* VREFP through PMOS and VREFN through NMOS, both with over 0.2 V overdrive at ss_cold
XMDN0H en0 dnb0 vrefp vdd sg13_lv_pmos w=4u l=0.13u
XMDN0L en0 dp0 vrefn vss sg13_lv_nmos w=3u l=0.13u
XMDN0ZN en0 dz0 vcm vss sg13_lv_nmos w=2u l=0.13u
XMDN0ZP en0 dzb0 vcm vdd sg13_lv_pmos w=4u l=0.13u
XMDN1H en1 dnb1 vrefp vdd sg13_lv_pmos w=4u l=0.13u
XMDN1L en1 dp1 vrefn vss sg13_lv_nmos w=3u l=0.13u
XMDN1ZN en1 dz1 vcm vss sg13_lv_nmos w=2u l=0.13u
XMDN1ZP en1 dzb1 vcm vdd sg13_lv_pmos w=4u l=0.13u
XMDN2H en2 dnb2 vrefp vdd sg13_lv_pmos w=4u l=0.13u
XMDN2L en2 dp2 vrefn vss sg13_lv_nmos w=3u l=0.13u
XMDN2ZN en2 dz2 vcm vss sg13_lv_nmos w=2u l=0.13u
XMDN2ZP en2 dzb2 vcm vdd sg13_lv_pmos w=4u l=0.13u

* output short during p1
XMON outp p1 outn vss sg13_lv_nmos w=2u l=0.13u
XMOP outp p1b outn vdd sg13_lv_pmos w=4u l=0.13u

* trim bridge, p side
* Cb 3.16 fF and Ct 4.10 fF give a step near 0.2 % of Cf with the extracted bridge node
XCBP xp bp cap_cmim w=1.4u l=1.4u
XCTP0a bp trp0 cap_cmim w=1.6u l=1.6u
XCTP1a bp trp1 cap_cmim w=1.6u l=1.6u
XCTP1b bp trp1 cap_cmim w=1.6u l=1.6u
XCTP2a bp trp2 cap_cmim w=1.6u l=1.6u
XCTP2b bp trp2 cap_cmim w=1.6u l=1.6u
XCTP2c bp trp2 cap_cmim w=1.6u l=1.6u
XCTP2d bp trp2 cap_cmim w=1.6u l=1.6u
XCTP3a bp trp3 cap_cmim w=1.6u l=1.6u
XCTP3b bp trp3 cap_cmim w=1.6u l=1.6u
XCTP3c bp trp3 cap_cmim w=1.6u l=1.6u
XCTP3d bp trp3 cap_cmim w=1.6u l=1.6u
XCTP3e bp trp3 cap_cmim w=1.6u l=1.6u
XCTP3f bp trp3 cap_cmim w=1.6u l=1.6u
XCTP3g bp trp3 cap_cmim w=1.6u l=1.6u
XCTP3h bp trp3 cap_cmim w=1.6u l=1.6u

* trim switches, p side
* a set bit joins its own feedback plate, a clear bit the other side's
XMTP0AN trp0 t0 bfp vss sg13_lv_nmos w=0.5u l=0.13u
XMTP0AP trp0 tb0 bfp vdd sg13_lv_pmos w=1u l=0.13u
XMTP0BN trp0 tb0 bfn vss sg13_lv_nmos w=0.5u l=0.13u
XMTP0BP trp0 t0 bfn vdd sg13_lv_pmos w=1u l=0.13u
XMTP1AN trp1 t1 bfp vss sg13_lv_nmos w=0.5u l=0.13u
XMTP1AP trp1 tb1 bfp vdd sg13_lv_pmos w=1u l=0.13u
XMTP1BN trp1 tb1 bfn vss sg13_lv_nmos w=0.5u l=0.13u
XMTP1BP trp1 t1 bfn vdd sg13_lv_pmos w=1u l=0.13u
XMTP2AN trp2 t2 bfp vss sg13_lv_nmos w=0.5u l=0.13u
XMTP2AP trp2 tb2 bfp vdd sg13_lv_pmos w=1u l=0.13u
XMTP2BN trp2 tb2 bfn vss sg13_lv_nmos w=0.5u l=0.13u
XMTP2BP trp2 t2 bfn vdd sg13_lv_pmos w=1u l=0.13u
XMTP3AN trp3 t3 bfp vss sg13_lv_nmos w=0.5u l=0.13u
XMTP3AP trp3 tb3 bfp vdd sg13_lv_pmos w=1u l=0.13u
XMTP3BN trp3 tb3 bfn vss sg13_lv_nmos w=0.5u l=0.13u
XMTP3BP trp3 t3 bfn vdd sg13_lv_pmos w=1u l=0.13u

* trim bridge, n side
* Cb 3.16 fF and Ct 4.10 fF give a step near 0.2 % of Cf with the extracted bridge node
XCBN xn bn cap_cmim w=1.4u l=1.4u
XCTN0a bn trn0 cap_cmim w=1.6u l=1.6u
XCTN1a bn trn1 cap_cmim w=1.6u l=1.6u
XCTN1b bn trn1 cap_cmim w=1.6u l=1.6u
XCTN2a bn trn2 cap_cmim w=1.6u l=1.6u
XCTN2b bn trn2 cap_cmim w=1.6u l=1.6u
XCTN2c bn trn2 cap_cmim w=1.6u l=1.6u
XCTN2d bn trn2 cap_cmim w=1.6u l=1.6u
XCTN3a bn trn3 cap_cmim w=1.6u l=1.6u
XCTN3b bn trn3 cap_cmim w=1.6u l=1.6u
XCTN3c bn trn3 cap_cmim w=1.6u l=1.6u
XCTN3d bn trn3 cap_cmim w=1.6u l=1.6u
XCTN3e bn trn3 cap_cmim w=1.6u l=1.6u
XCTN3f bn trn3 cap_cmim w=1.6u l=1.6u
XCTN3g bn trn3 cap_cmim w=1.6u l=1.6u
XCTN3h bn trn3 cap_cmim w=1.6u l=1.6u

* trim switches, n side
* a set bit joins its own feedback plate, a clear bit the other side's
XMTN0AN trn0 t0 bfn vss sg13_lv_nmos w=0.5u l=0.13u
XMTN0AP trn0 tb0 bfn vdd sg13_lv_pmos w=1u l=0.13u
XMTN0BN trn0 tb0 bfp vss sg13_lv_nmos w=0.5u l=0.13u
XMTN0BP trn0 t0 bfp vdd sg13_lv_pmos w=1u l=0.13u
XMTN1AN trn1 t1 bfn vss sg13_lv_nmos w=0.5u l=0.13u
XMTN1AP trn1 tb1 bfn vdd sg13_lv_pmos w=1u l=0.13u
XMTN1BN trn1 tb1 bfp vss sg13_lv_nmos w=0.5u l=0.13u
XMTN1BP trn1 t1 bfp vdd sg13_lv_pmos w=1u l=0.13u
XMTN2AN trn2 t2 bfn vss sg13_lv_nmos w=0.5u l=0.13u
XMTN2AP trn2 tb2 bfn vdd sg13_lv_pmos w=1u l=0.13u
XMTN2BN trn2 tb2 bfp vss sg13_lv_nmos w=0.5u l=0.13u
XMTN2BP trn2 t2 bfp vdd sg13_lv_pmos w=1u l=0.13u
XMTN3AN trn3 t3 bfn vss sg13_lv_nmos w=0.5u l=0.13u
XMTN3AP trn3 tb3 bfn vdd sg13_lv_pmos w=1u l=0.13u
XMTN3BN trn3 tb3 bfp vss sg13_lv_nmos w=0.5u l=0.13u
XMTN3BP trn3 t3 bfp vdd sg13_lv_pmos w=1u l=0.13u

.ends array
