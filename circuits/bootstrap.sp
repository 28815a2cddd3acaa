* bootstrapped gate drive for one side's four input NMOS
.subckt bootstrap vdd vss vin p1 p1b gate

* While p1 is low the hold capacitor charges to VDD and the gate line is held at vss. In p1 its
* bottom plate moves to vin and its top plate drives the gate line, so the input NMOS see about
* VDD of gate drive at every input level. Both PMOS on the top plate sit in a well tied to the
* top plate, because it rises to vin + VDD.

* hold capacitor
* 433 fF against about 35 fF on the gate line and the top plate keeps the gate drive above
* 0.85 VDD at the top of the input range, where charge sharing takes the most
XCH top bot cap_cmim w=17u l=17u

* charging switches, on while the gate line is low
* The bottom switch stays on at the start of p1 until the gate line has risen. A floating bottom
* plate is pulled 0.3 V below vss when the top plate first shares its charge with the gate line,
* which puts 1.5 V across the control devices.
XMCT top gate vdd top sg13_lv_pmos w=1u l=0.13u
XMCB bot low vss vss sg13_lv_nmos w=2u l=0.13u

* low is the inverse of the clamped gate line (mid)
* mid reaches only VDD less a threshold in p1, so the NMOS is strong and the PMOS long and weak
XMLN low mid vss vss sg13_lv_nmos w=0.5u l=0.13u
XMLP low mid vdd vdd sg13_lv_pmos w=0.3u l=0.5u

* top plate to the gate line
XMTG gate ctl top top sg13_lv_pmos w=1u l=0.13u

* control of the top plate switch
* When p1 rises, ctl is pulled down to the bottom plate, still at vss, and then the boosted gate
* line holds it on the bottom plate at vin. The pull-down is long and narrow, so the gate line
* rises over about 0.5 ns and the bottom switch keeps up with the charge that the top plate gives
* away.
XMCH ctl p1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XMCS ctl p1 bot vss sg13_lv_nmos w=0.15u l=1u
XMCL ctl gate bot vss sg13_lv_nmos w=0.5u l=0.13u
* As the gate line jumps at the edges of p1, ctl follows it through the gate capacitance of
* XMTG and XMCL and overshoots; 10 fF to vss holds the spike from ctl to the gate line under
* 1.35 V at ff_cold, where it reached 1.42 V.
XCC ctl vss cap_cmim w=2.5u l=2.5u

* bottom plate to the input
XMBI bot gate vin vss sg13_lv_nmos w=2u l=0.13u

* gate line off, as p1b rises
* The upper device keeps its gate at VDD, so its gate-drain voltage stays at the input level while
* the line is boosted. As p1b rises XMOF pulls mid down faster than XMOP can drain the gate line, so
* XMOP carries the whole boosted level from drain to source for a few tens of picoseconds. At
* 1 um that was 1.51 V at ff_cold with the input at the top of its range; at 3 um it is 1.31 V
* (1.48 V with the input 0.2 V beyond full scale), under the kit's 1.5 V.
XMOP gate vdd mid vss sg13_lv_nmos w=3u l=0.13u
XMOF mid p1b vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends bootstrap
