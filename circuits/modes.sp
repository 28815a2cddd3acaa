* rate and power-down decoder for the OTA's current legs
.subckt modes vdd vss rate0 rate1 pd pdi pdb l0 l0b l1 l1b l2 l2b l3 l3b

* Leg 0 carries half the 10 MS/s current and is on unless pd. Legs 1, 2 and 3 add a half, one and
* two units, so codes 00 to 11 give 0.5, 1, 2 and 4 times the current. Static pins, so every
* gate is minimum size.

* pd buffer
XMPAN pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u
XMPAP pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u
XMPBN pdi pdb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMPBP pdi pdb vdd vdd sg13_lv_pmos w=1u l=0.13u

* leg 0, on unless pd
XM0AN l0 pdi vss vss sg13_lv_nmos w=0.5u l=0.13u
XM0AP l0 pdi vdd vdd sg13_lv_pmos w=1u l=0.13u
XM0BN l0b l0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XM0BP l0b l0 vdd vdd sg13_lv_pmos w=1u l=0.13u

* leg 1, codes 01 to 11
XM1AN none rate0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XM1AM none rate1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XM1AP nones rate0 vdd vdd sg13_lv_pmos w=2u l=0.13u
XM1AQ none rate1 nones vdd sg13_lv_pmos w=2u l=0.13u
XM1BN l1 none vss vss sg13_lv_nmos w=0.5u l=0.13u
XM1BM l1 pdi vss vss sg13_lv_nmos w=0.5u l=0.13u
XM1BP l1s none vdd vdd sg13_lv_pmos w=2u l=0.13u
XM1BQ l1 pdi l1s vdd sg13_lv_pmos w=2u l=0.13u
XM1CN l1b l1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XM1CP l1b l1 vdd vdd sg13_lv_pmos w=1u l=0.13u

* leg 2, codes 10 and 11
XM2AN r1b rate1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XM2AP r1b rate1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XM2BN l2 r1b vss vss sg13_lv_nmos w=0.5u l=0.13u
XM2BM l2 pdi vss vss sg13_lv_nmos w=0.5u l=0.13u
XM2BP l2s r1b vdd vdd sg13_lv_pmos w=2u l=0.13u
XM2BQ l2 pdi l2s vdd sg13_lv_pmos w=2u l=0.13u
XM2CN l2b l2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XM2CP l2b l2 vdd vdd sg13_lv_pmos w=1u l=0.13u

* leg 3, code 11
XM3AN nottop rate0 top_s vss sg13_lv_nmos w=1u l=0.13u
XM3AM top_s rate1 vss vss sg13_lv_nmos w=1u l=0.13u
XM3AP nottop rate0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XM3AQ nottop rate1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XM3BN l3 nottop vss vss sg13_lv_nmos w=0.5u l=0.13u
XM3BM l3 pdi vss vss sg13_lv_nmos w=0.5u l=0.13u
XM3BP l3s nottop vdd vdd sg13_lv_pmos w=2u l=0.13u
XM3BQ l3 pdi l3s vdd sg13_lv_pmos w=2u l=0.13u
XM3CN l3b l3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XM3CP l3b l3 vdd vdd sg13_lv_pmos w=1u l=0.13u

.ends modes
