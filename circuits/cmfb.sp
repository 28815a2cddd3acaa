* switched-capacitor common-mode feedback
.subckt cmfb vdd vss outp outn vcm vcmref cmc p1 p1b p2 p2b

* sense capacitors, 60 fF
XCSP outp cmc cap_cmim w=6.3u l=6.3u
XCSN outn cmc cap_cmim w=6.3u l=6.3u

* refresh set one, across the sense caps on p1, charged on p2
XC1P a1p b1p cap_cmim w=4.4u l=4.4u
XC1N a1n b1n cap_cmim w=4.4u l=4.4u
XN1PV a1p p2 vcm vss sg13_lv_nmos w=0.5u l=0.13u
XP1PV a1p p2b vcm vdd sg13_lv_pmos w=0.5u l=0.13u
XN1PR b1p p2 vcmref vss sg13_lv_nmos w=0.5u l=0.13u
XP1PR b1p p2b vcmref vdd sg13_lv_pmos w=0.5u l=0.13u
XN1PO a1p p1 outp vss sg13_lv_nmos w=0.5u l=0.13u
XP1PO a1p p1b outp vdd sg13_lv_pmos w=0.5u l=0.13u
XN1PC b1p p1 cmc vss sg13_lv_nmos w=0.5u l=0.13u
XP1PC b1p p1b cmc vdd sg13_lv_pmos w=0.5u l=0.13u
XN1NV a1n p2 vcm vss sg13_lv_nmos w=0.5u l=0.13u
XP1NV a1n p2b vcm vdd sg13_lv_pmos w=0.5u l=0.13u
XN1NR b1n p2 vcmref vss sg13_lv_nmos w=0.5u l=0.13u
XP1NR b1n p2b vcmref vdd sg13_lv_pmos w=0.5u l=0.13u
XN1NO a1n p1 outn vss sg13_lv_nmos w=0.5u l=0.13u
XP1NO a1n p1b outn vdd sg13_lv_pmos w=0.5u l=0.13u
XN1NC b1n p1 cmc vss sg13_lv_nmos w=0.5u l=0.13u
XP1NC b1n p1b cmc vdd sg13_lv_pmos w=0.5u l=0.13u

* refresh set two, across the sense caps on p2, charged on p1
XC2P a2p b2p cap_cmim w=4.4u l=4.4u
XC2N a2n b2n cap_cmim w=4.4u l=4.4u
XN2PV a2p p1 vcm vss sg13_lv_nmos w=0.5u l=0.13u
XP2PV a2p p1b vcm vdd sg13_lv_pmos w=0.5u l=0.13u
XN2PR b2p p1 vcmref vss sg13_lv_nmos w=0.5u l=0.13u
XP2PR b2p p1b vcmref vdd sg13_lv_pmos w=0.5u l=0.13u
XN2PO a2p p2 outp vss sg13_lv_nmos w=0.5u l=0.13u
XP2PO a2p p2b outp vdd sg13_lv_pmos w=0.5u l=0.13u
XN2PC b2p p2 cmc vss sg13_lv_nmos w=0.5u l=0.13u
XP2PC b2p p2b cmc vdd sg13_lv_pmos w=0.5u l=0.13u
XN2NV a2n p1 vcm vss sg13_lv_nmos w=0.5u l=0.13u
XP2NV a2n p1b vcm vdd sg13_lv_pmos w=0.5u l=0.13u
XN2NR b2n p1 vcmref vss sg13_lv_nmos w=0.5u l=0.13u
XP2NR b2n p1b vcmref vdd sg13_lv_pmos w=0.5u l=0.13u
XN2NO a2n p2 outn vss sg13_lv_nmos w=0.5u l=0.13u
XP2NO a2n p2b outn vdd sg13_lv_pmos w=0.5u l=0.13u
XN2NC b2n p2 cmc vss sg13_lv_nmos w=0.5u l=0.13u
XP2NC b2n p2b cmc vdd sg13_lv_pmos w=0.5u l=0.13u

.ends cmfb
