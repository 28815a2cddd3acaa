* sub-ADC reference ladder
.subckt ladder vss vrefp_ladder vrefn_ladder tp5 tp3 tp1 tn1 tn3 tn5

* sixteen 25 mV segments, bottom to top
* rppd w=2u l=15u is about 2 kohm, so 12.5 uA from 0.4 V; the wide body keeps tap mismatch well under 1 mV
XR1 vrefn_ladder n1 vss rppd w=2u l=15u
XR2 n1 n2 vss rppd w=2u l=15u
XR3 n2 tn5 vss rppd w=2u l=15u
XR4 tn5 n4 vss rppd w=2u l=15u
XR5 n4 tn3 vss rppd w=2u l=15u
XR6 tn3 n6 vss rppd w=2u l=15u
XR7 n6 tn1 vss rppd w=2u l=15u
XR8 tn1 centre vss rppd w=2u l=15u
XR9 centre tp1 vss rppd w=2u l=15u
XR10 tp1 n10 vss rppd w=2u l=15u
XR11 n10 tp3 vss rppd w=2u l=15u
XR12 tp3 n12 vss rppd w=2u l=15u
XR13 n12 tp5 vss rppd w=2u l=15u
XR14 tp5 n14 vss rppd w=2u l=15u
XR15 n14 n15 vss rppd w=2u l=15u
XR16 n15 vrefp_ladder vss rppd w=2u l=15u

* tap decoupling
* About 300 fF each, so a 10 fF kick from a comparator moves a tap by well under 1 mV.
XCP5 tp5 vss cap_cmim w=14u l=14u
XCP3 tp3 vss cap_cmim w=14u l=14u
XCP1 tp1 vss cap_cmim w=14u l=14u
XCN1 tn1 vss cap_cmim w=14u l=14u
XCN3 tn3 vss cap_cmim w=14u l=14u
XCN5 tn5 vss cap_cmim w=14u l=14u
.ends ladder
