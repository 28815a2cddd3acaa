* DAC element and trim switch drivers
.subckt drivers vdd vss p1 p1b p2 p2b p2d p2db pos0 pos1 pos2 neg0 neg1 neg2 trim_q0 trim_q1 trim_q2 trim_q3
+ dp0 dpb0 dn0 dnb0 dz0 dzb0 dp1 dpb1 dn1 dnb1 dz1 dzb1 dp2 dpb2 dn2 dnb2 dz2 dzb2
+ t0 tb0 t1 tb1 t2 tb2 t3 tb3

* Each group is gated by p2d, so outside p2d every DAC switch is open and the references
* are never joined. pos and neg are stable while p2d is high.

* element 0, positive
XMP0A dpb0 p2d sp0 vss sg13_lv_nmos w=1u l=0.13u
XMP0B sp0 pos0 vss vss sg13_lv_nmos w=1u l=0.13u
XMP0C dpb0 p2d vdd vdd sg13_lv_pmos w=1u l=0.13u
XMP0D dpb0 pos0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMP0E dp0 dpb0 vss vss sg13_lv_nmos w=1u l=0.13u
XMP0F dp0 dpb0 vdd vdd sg13_lv_pmos w=2u l=0.13u
* element 0, negative
XMN0A dnb0 p2d sn0 vss sg13_lv_nmos w=1u l=0.13u
XMN0B sn0 neg0 vss vss sg13_lv_nmos w=1u l=0.13u
XMN0C dnb0 p2d vdd vdd sg13_lv_pmos w=1u l=0.13u
XMN0D dnb0 neg0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMN0E dn0 dnb0 vss vss sg13_lv_nmos w=1u l=0.13u
XMN0F dn0 dnb0 vdd vdd sg13_lv_pmos w=2u l=0.13u
* element 0, zero
XMZ0A zero0 pos0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMZ0B zero0 neg0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMZ0C zs0 pos0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMZ0D zero0 neg0 zs0 vdd sg13_lv_pmos w=1u l=0.13u
XMZ0E dzb0 p2d sz0 vss sg13_lv_nmos w=2u l=0.13u
XMZ0F sz0 zero0 vss vss sg13_lv_nmos w=2u l=0.13u
XMZ0G dzb0 p2d vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XMZ0H dzb0 zero0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XMZ0I dz0 dzb0 vss vss sg13_lv_nmos w=1u l=0.13u
XMZ0J dz0 dzb0 vdd vdd sg13_lv_pmos w=2u l=0.13u

* element 1, positive
XMP1A dpb1 p2d sp1 vss sg13_lv_nmos w=1u l=0.13u
XMP1B sp1 pos1 vss vss sg13_lv_nmos w=1u l=0.13u
XMP1C dpb1 p2d vdd vdd sg13_lv_pmos w=1u l=0.13u
XMP1D dpb1 pos1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMP1E dp1 dpb1 vss vss sg13_lv_nmos w=1u l=0.13u
XMP1F dp1 dpb1 vdd vdd sg13_lv_pmos w=2u l=0.13u
* element 1, negative
XMN1A dnb1 p2d sn1 vss sg13_lv_nmos w=1u l=0.13u
XMN1B sn1 neg1 vss vss sg13_lv_nmos w=1u l=0.13u
XMN1C dnb1 p2d vdd vdd sg13_lv_pmos w=1u l=0.13u
XMN1D dnb1 neg1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMN1E dn1 dnb1 vss vss sg13_lv_nmos w=1u l=0.13u
XMN1F dn1 dnb1 vdd vdd sg13_lv_pmos w=2u l=0.13u
* element 1, zero
XMZ1A zero1 pos1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMZ1B zero1 neg1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMZ1C zs1 pos1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMZ1D zero1 neg1 zs1 vdd sg13_lv_pmos w=1u l=0.13u
XMZ1E dzb1 p2d sz1 vss sg13_lv_nmos w=2u l=0.13u
XMZ1F sz1 zero1 vss vss sg13_lv_nmos w=2u l=0.13u
XMZ1G dzb1 p2d vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XMZ1H dzb1 zero1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XMZ1I dz1 dzb1 vss vss sg13_lv_nmos w=1u l=0.13u
XMZ1J dz1 dzb1 vdd vdd sg13_lv_pmos w=2u l=0.13u

* element 2, positive
XMP2A dpb2 p2d sp2 vss sg13_lv_nmos w=1u l=0.13u
XMP2B sp2 pos2 vss vss sg13_lv_nmos w=1u l=0.13u
XMP2C dpb2 p2d vdd vdd sg13_lv_pmos w=1u l=0.13u
XMP2D dpb2 pos2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMP2E dp2 dpb2 vss vss sg13_lv_nmos w=1u l=0.13u
XMP2F dp2 dpb2 vdd vdd sg13_lv_pmos w=2u l=0.13u
* element 2, negative
XMN2A dnb2 p2d sn2 vss sg13_lv_nmos w=1u l=0.13u
XMN2B sn2 neg2 vss vss sg13_lv_nmos w=1u l=0.13u
XMN2C dnb2 p2d vdd vdd sg13_lv_pmos w=1u l=0.13u
XMN2D dnb2 neg2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMN2E dn2 dnb2 vss vss sg13_lv_nmos w=1u l=0.13u
XMN2F dn2 dnb2 vdd vdd sg13_lv_pmos w=2u l=0.13u
* element 2, zero
XMZ2A zero2 pos2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMZ2B zero2 neg2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMZ2C zs2 pos2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMZ2D zero2 neg2 zs2 vdd sg13_lv_pmos w=1u l=0.13u
XMZ2E dzb2 p2d sz2 vss sg13_lv_nmos w=2u l=0.13u
XMZ2F sz2 zero2 vss vss sg13_lv_nmos w=2u l=0.13u
XMZ2G dzb2 p2d vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XMZ2H dzb2 zero2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XMZ2I dz2 dzb2 vss vss sg13_lv_nmos w=1u l=0.13u
XMZ2J dz2 dzb2 vdd vdd sg13_lv_pmos w=2u l=0.13u

* trim bits, static
XMT0A tb0 trim_q0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMT0B tb0 trim_q0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMT0C t0 tb0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMT0D t0 tb0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMT1A tb1 trim_q1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMT1B tb1 trim_q1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMT1C t1 tb1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMT1D t1 tb1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMT2A tb2 trim_q2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMT2B tb2 trim_q2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMT2C t2 tb2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMT2D t2 tb2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMT3A tb3 trim_q3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMT3B tb3 trim_q3 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMT3C t3 tb3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMT3D t3 tb3 vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends drivers
