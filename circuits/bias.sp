* constant-gm bias with start-up, vcmref replica and vcmi buffer
.subckt bias vdd vss vbp vbn vcmref vcmi iref_probe pd pdb

* core, 10 uA a branch
* The resistor branch is fed from iref_probe so that a testbench can read its current.
XMP1 vbn vbp vdd vdd sg13_lv_pmos w=8u l=1u
XMP2 vbp vbp iref_probe vdd sg13_lv_pmos w=8u l=1u
XMN1 vbn vbn vss vss sg13_lv_nmos w=4u l=1u
XMN2A vbp vbn rs vss sg13_lv_nmos w=4u l=1u
XMN2B vbp vbn rs vss sg13_lv_nmos w=4u l=1u
XMN2C vbp vbn rs vss sg13_lv_nmos w=4u l=1u
XMN2D vbp vbn rs vss sg13_lv_nmos w=4u l=1u
XRS rs vss vss rppd w=1u l=30u

* start-up
* su stays high while vbn is low and pulls vbp down, which forces current into both branches.
XMS1 su pd vdd vdd sg13_lv_pmos w=0.5u l=20u
XMS2 su vbn vss vss sg13_lv_nmos w=2u l=0.5u
XMS3 vbp su vss vss sg13_lv_nmos w=1u l=0.5u

* vcmref, replica of the OTA's PMOS unit at 10 uA
XMP3 vcmref vcmref vdd vdd sg13_lv_pmos w=8u l=1u
XMN3 vcmref vbn vss vss sg13_lv_nmos w=4u l=1u

* vcmi reference, 10 uA into 27 kohm
XMP4 vg vbp vdd vdd sg13_lv_pmos w=8u l=1u
XMN4 vg vg vr vss sg13_lv_nmos w=2u l=0.5u
XRR vr vss vss rppd w=1u l=105u

* vcmi follower at 10 uA, same density as the reference diode
XMN5 vdd vg vcmi vss sg13_lv_nmos w=2u l=0.5u
XMN6 vcmi vbn vss vss sg13_lv_nmos w=4u l=1u

* vcmi decoupling, 3 pF
XCD vcmi vss cap_cmim w=45u l=45u

* power-down
* Both core branches, the replicas and the start-up are held off, and vcmref goes to vdd, so
* the CMFB's detector sees no bias and arms its precharge for the wake-up.
XMDP vbp pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMDN vbn pd vss vss sg13_lv_nmos w=1u l=0.13u
XMDS su pd vss vss sg13_lv_nmos w=0.5u l=0.13u
XMDR vcmref pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMDG vg pd vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends bias
