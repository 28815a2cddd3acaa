* switched-capacitor common-mode feedback
.subckt cmfb vdd vss outp outn vcm vcmref cmc p1 p1b p2 p2b

* sense capacitors, 150 fF
* M8's gate on cmc grows with the rate. With 60 fF, and M8 1 um long, the common-mode loop gain
* fell to about 1.6 at 30 MS/s, and an error left by start-up still drifted through the hold.
XCSP outp cmc cap_cmim w=10u l=10u
XCSN outn cmc cap_cmim w=10u l=10u

* refresh set one, across the sense caps on p1, charged on p2
* 300 fF, twice the sense caps. With 30 fF a common-mode error decayed about 0.85 a cycle, with
* twice the sense caps about 0.5; four times gave no faster recovery after start-up.
XC1P a1p b1p cap_cmim w=14.1u l=14.1u
XC1N a1n b1n cap_cmim w=14.1u l=14.1u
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
XC2P a2p b2p cap_cmim w=14.1u l=14.1u
XC2N a2n b2n cap_cmim w=14.1u l=14.1u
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

* start-up detector, a quarter copy of the vcmref unit into 500 kohm and 0.5 pF
* ready rises once the bias carries current and about 150 ns later passes the inverter.
XMRD ready vcmref vdd vdd sg13_lv_pmos w=2u l=1u
XRR1 ready ready_mid vss rppd w=0.5u l=480u
XRR2 ready_mid vss vss rppd w=0.5u l=480u
XCRD ready vss cap_cmim w=18u l=18u
* long first inverter against crowbar current on the slow ready edge
XMI1N start ready vss vss sg13_lv_nmos w=0.5u l=1u
XMI1P start ready vdd vdd sg13_lv_pmos w=1u l=1u
XMI2N startb start vss vss sg13_lv_nmos w=0.5u l=0.13u
XMI2P startb start vdd vdd sg13_lv_pmos w=1u l=0.13u

* sense-cap precharge while start is high
* cmc is held at vcmref and both outputs at vcm, so on a supply ramp of under about 0.3 us the
* sense caps leave start-up with their working charge. On slower ramps (10 to 100 us) ready
* passes the inverter at 0.45 to 0.59 V of supply, before the bias has its final current, and it
* does not re-arm after a dip to 0.7 V. The refresh caps then settle the common mode while the
* supply rises (make powerup-slow read 4.4 mV at cycles 105 to 110 after a 10 us ramp at ss_cold,
* as after a 100 ns ramp). Without the precharge cmc rides up with VDD on M8's gate capacitance and the
* outputs start several hundred mV off. An error of cmc at release, against the level that the
* loop settles to, comes back several times larger at the outputs (60 mV a cycle later at ff,
* 85 C, 1.14 V, where vcmref is still 30 mV high at release), and the refresh caps remove it.
XNCC cmc start vcmref vss sg13_lv_nmos w=1u l=0.13u
XPCC cmc startb vcmref vdd sg13_lv_pmos w=1u l=0.13u
* The output switches are 8 and 16 um. At 2 and 4 um the OTA's imbalance while its bias settles
* held the outputs 50 mV off vcm at ss_cold, and that error came back after release.
XNOP outp start vcm vss sg13_lv_nmos w=8u l=0.13u
XPOP outp startb vcm vdd sg13_lv_pmos w=16u l=0.13u
XNON outn start vcm vss sg13_lv_nmos w=8u l=0.13u
XPON outn startb vcm vdd sg13_lv_pmos w=16u l=0.13u

.ends cmfb
