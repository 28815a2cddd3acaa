* one switched current leg of the OTA: units half-units of the 10 MS/s second stage, tail_units of its first stage
.subckt ota_leg vdd vss tail o1a o1b outp outn cm1 vbp vcasn cmc on onb units=1 tail_units=1

* A leg is switched at its gates: off, every gate sits at the rail that turns its device off, so
* an idle leg carries no current and puts no inverted channel on a signal node. Every device keeps
* its density at every rate. The first stage has its own size because the 60 um pair's tail stays
* saturated only up to about 1.4 times the 10 MS/s current at ss_hot.

* bias gate switches
XSTN gt on vbp vss sg13_lv_nmos w={2u*tail_units} l=0.13u
XSTP gt onb vbp vdd sg13_lv_pmos w={4u*tail_units} l=0.13u
XSTU gt on vdd vdd sg13_lv_pmos w=1u l=0.13u
XSNN gn on vcasn vss sg13_lv_nmos w={2u*units} l=0.13u
XSNP gn onb vcasn vdd sg13_lv_pmos w={4u*units} l=0.13u
XSND gn onb vss vss sg13_lv_nmos w=1u l=0.13u
XSPU gp on vdd vdd sg13_lv_pmos w=1u l=0.13u
* gc is inside the common-mode loop, so its switch scales with M8's gate
XSCN gc on cmc vss sg13_lv_nmos w={2u*units} l=0.13u
XSCP gc onb cmc vdd sg13_lv_pmos w={4u*units} l=0.13u
XSCU gc on vdd vdd sg13_lv_pmos w=1u l=0.13u

* load and driver gate switches
* An idle M3 or M5 left on cm1 or o1a keeps its channel inverted with its drain floating at vss.
* That put about 50 fF a half-unit on those nodes and cost 5 degrees of differential and 14 of
* common-mode margin at 10 MS/s. At 1 um per half-unit the driver switch gave 16 % of the output
* noise at ss_cold; at 8 um it gives under 1 %.
XSLN g3 on cm1 vss sg13_lv_nmos w=0.5u l=0.13u
XSLD g3 onb vss vss sg13_lv_nmos w=0.5u l=0.13u
XSDA g5a on o1a vss sg13_lv_nmos w={8u*units} l=0.13u
XSDB g5b on o1b vss sg13_lv_nmos w={8u*units} l=0.13u
XSDC g5a onb vss vss sg13_lv_nmos w=0.5u l=0.13u
XSDD g5b onb vss vss sg13_lv_nmos w=0.5u l=0.13u

* tail, 128 uA a half-unit at tt
* At 0.5 um its gate holds a quarter of the 1 um device's capacitance on vbp, which the bias
* charges at start-up, and its gate-drain coupling halves. It carries 11 % less than a 1 um
* device of the same W/L, hence 54 um.
XMT tail gt vdd vdd sg13_lv_pmos w={54u*tail_units} l=0.5u ng={max(1,floor(12*tail_units+0.5))}

* first-stage loads, gates on the average of o1a and o1b
* The loads and the second-stage devices share one density, so each output device mirrors 1.17x its load.
XM3A ca g3 vss vss sg13_lv_nmos w={12u*tail_units} l=0.5u ng={max(1,floor(3*tail_units+0.5))}
XM3B cb g3 vss vss sg13_lv_nmos w={12u*tail_units} l=0.5u ng={max(1,floor(3*tail_units+0.5))}
* cascodes, half the drain junction of the 1 um device on o1a at the same density
XM4A o1a gn ca vss sg13_lv_nmos w={24u*tail_units} l=0.5u ng={max(1,floor(3*tail_units+0.5))}
XM4B o1b gn cb vss sg13_lv_nmos w={24u*tail_units} l=0.5u ng={max(1,floor(3*tail_units+0.5))}

* second stage, cascoded NMOS common source, 75 uA a side a half-unit
XM5A da g5a vss vss sg13_lv_nmos w={14u*units} l=0.5u ng={3*units}
XM5B db g5b vss vss sg13_lv_nmos w={14u*units} l=0.5u ng={3*units}
* 1 um for less gate capacitance on gn, whose coupling from the outputs cost common-mode
* margin at 30 MS/s; 30 um keeps M5 20 mV or more out of triode at ss_cold
XM6A outp gn da vss sg13_lv_nmos w={30u*units} l=1u ng={3*units}
XM6B outn gn db vss sg13_lv_nmos w={30u*units} l=1u ng={3*units}

* second-stage sources
* M7 mirrors a copy of the load current (M9, at the loads' density) and so follows the first
* stage. A tail that leaves saturation, or the input common mode that the feedback capacitors
* bring back from the outputs, then moves M5 and M7 together and not the output common mode.
* With M7 on vbp that path beat the CMFB from 20 MS/s up and made the loop regenerative.
* M9's cascode gives it the loads' drain voltage, without which it ran 26 % high.
XM9 m9d g3 vss vss sg13_lv_nmos w={3.5u*units} l=0.5u ng={units}
XM9C gp vcasn m9d vss sg13_lv_nmos w={7u*units} l=0.5u ng={units}
XM10 gp gp vdd vdd sg13_lv_pmos w={13.5u*units} l=1u ng={units}
XM7A outp gp vdd vdd sg13_lv_pmos w={27u*units} l=1u ng={3*units}
XM7B outn gp vdd vdd sg13_lv_pmos w={27u*units} l=1u ng={3*units}
* M8, the half on cmc, switches with M7, so cmc stays at vcmref at every rate. At 0.5 um its
* gate divides the CMFB sense caps a quarter as much as at 1 um; 15 um centres the output
* common mode on vcm over the corners.
XM8A outp gc vdd vdd sg13_lv_pmos w={15u*units} l=0.5u ng={3*units}
XM8B outn gc vdd vdd sg13_lv_pmos w={15u*units} l=0.5u ng={3*units}

* cascode bias replica, 5 uA a half-unit
* The replica is a copy of the unit in each leg (fingers and resistor width scale with units), so
* legs of different size agree on vcasn. A single wide diode and a short resistor in the 2-unit
* leg pulled vcasn 25 mV low. The lift of about 0.16 V splits the loads' and cascodes' headroom
* at tt, ss_hot, ss_cold and ff_cold. The bottom switch keeps an idle leg's diode from taking current.
XMBC vcasn gt vdd vdd sg13_lv_pmos w={4u*units} l=1u ng={units}
XMBD vcasn vcasn rc vss sg13_lv_nmos w={2u*units} l=1u ng={units}
XRBC rc rs vss rppd w={1u*units} l=108u
XMBS rs on vss vss sg13_lv_nmos w={2u*units} l=0.13u

.ends ota_leg
