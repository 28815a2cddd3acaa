* rate and power-down decoder for the OTA's current legs
.subckt modes vdd vss rate0 rate1 pd pdi pdb l1 l1b l2 l2b l3 l3b

* The OTA's first leg carries half the 10 MS/s current and needs no enable, because power-down
* removes its bias. Legs 1, 2 and 3 add a half, one and two units, so codes 00 to 11 give 0.5, 1,
* 2 and 4 times the current. Static pins, so every gate is minimum size.

* pd buffer
XMPAN pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u
XMPAP pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u
XMPBN pdi pdb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMPBP pdi pdb vdd vdd sg13_lv_pmos w=1u l=0.13u

* leg 1, codes 01 to 11: l1b = not ((rate0 or rate1) and pdb)
XM1AN l1b rate0 l1s vss sg13_lv_nmos w=1u l=0.13u
XM1AM l1b rate1 l1s vss sg13_lv_nmos w=1u l=0.13u
XM1AO l1s pdb vss vss sg13_lv_nmos w=1u l=0.13u
XM1AP l1b pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
XM1AQ l1t rate0 vdd vdd sg13_lv_pmos w=2u l=0.13u
XM1AR l1b rate1 l1t vdd sg13_lv_pmos w=2u l=0.13u
XM1BN l1 l1b vss vss sg13_lv_nmos w=0.5u l=0.13u
XM1BP l1 l1b vdd vdd sg13_lv_pmos w=1u l=0.13u

* leg 2, codes 10 and 11: l2b = not (rate1 and pdb)
XM2AN l2b rate1 l2s vss sg13_lv_nmos w=1u l=0.13u
XM2AM l2s pdb vss vss sg13_lv_nmos w=1u l=0.13u
XM2AP l2b rate1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XM2AQ l2b pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
XM2BN l2 l2b vss vss sg13_lv_nmos w=0.5u l=0.13u
XM2BP l2 l2b vdd vdd sg13_lv_pmos w=1u l=0.13u

* leg 3, code 11: l3b = not (rate0 and rate1 and pdb)
XM3AN l3b rate0 l3s vss sg13_lv_nmos w=1.5u l=0.13u
XM3AM l3s rate1 l3t vss sg13_lv_nmos w=1.5u l=0.13u
XM3AO l3t pdb vss vss sg13_lv_nmos w=1.5u l=0.13u
XM3AP l3b rate0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XM3AQ l3b rate1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XM3AR l3b pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
XM3BN l3 l3b vss vss sg13_lv_nmos w=0.5u l=0.13u
XM3BP l3 l3b vdd vdd sg13_lv_pmos w=1u l=0.13u

.ends modes
