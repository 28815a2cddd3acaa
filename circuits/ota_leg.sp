* one switched current leg of the OTA, units half-units of the 10 MS/s current
.subckt ota_leg vdd vss tail o1a o1b outp outn cm1 vbp vcasn cmc on onb units=1 first=1

* A leg is switched at the gates of its PMOS sources and its NMOS cascodes, so nothing sits in
* series with the signal path. Each leg has its own load and cascode nodes, so an idle leg's
* loads and M5 carry no current, and every device keeps its density at every rate.

* gate switches
* gp follows vbp and gn follows vcasn while the leg is on; off they sit at the rails.
XSPU gp on vdd vdd sg13_lv_pmos w=1u l=0.13u
XSTN gt on vbp vss sg13_lv_nmos w={2u*first} l=0.13u
XSTP gt onb vbp vdd sg13_lv_pmos w={4u*first} l=0.13u
XSTU gt on vdd vdd sg13_lv_pmos w=1u l=0.13u
XSNN gn on vcasn vss sg13_lv_nmos w={2u*units} l=0.13u
XSNP gn onb vcasn vdd sg13_lv_pmos w={4u*units} l=0.13u
XSND gn onb vss vss sg13_lv_nmos w=1u l=0.13u
* gc is inside the common-mode loop, so its switch scales with M8's gate
XSCN gc on cmc vss sg13_lv_nmos w={2u*units} l=0.13u
XSCP gc onb cmc vdd sg13_lv_pmos w={4u*units} l=0.13u
XSCU gc on vdd vdd sg13_lv_pmos w=1u l=0.13u

* tail, 12 bias units a half-unit (W 8u L 1u each)
*XCT gt vdd cap_cmim w={25.8u*sqrt(first)} l={25.8u*sqrt(first)}
XMT tail gt vdd vdd sg13_lv_pmos w={54u*first} l=0.5u ng={max(1,floor(12*first+0.5))}

* load and driver gate switches
* An idle load or driver with its gate on cm1 or o1a keeps its channel inverted, which put about
* 50 fF a half-unit on those nodes and cost 5 degrees of margin in the differential loop and 14 in
* the common-mode loop at 10 MS/s. Off, these gates sit at vss instead.
XSLN g3 on cm1 vss sg13_lv_nmos w={0.5u*first} l=0.13u
XSLD g3 onb vss vss sg13_lv_nmos w=0.5u l=0.13u
XSDA g5a on o1a vss sg13_lv_nmos w={8u*units} l=0.13u
XSDB g5b on o1b vss sg13_lv_nmos w={8u*units} l=0.13u
XSDC g5a onb vss vss sg13_lv_nmos w=0.5u l=0.13u
XSDD g5b onb vss vss sg13_lv_nmos w=0.5u l=0.13u

* first-stage loads, gates on the average of o1a and o1b
* The loads and the second-stage devices share one density, so each output device mirrors 1.17x its load.
XM3A ca g3 vss vss sg13_lv_nmos w={12u*first} l=0.5u ng={max(1,floor(3*first+0.5))}
XM3B cb g3 vss vss sg13_lv_nmos w={12u*first} l=0.5u ng={max(1,floor(3*first+0.5))}
* The cascodes run at half the replica's density, which lifts ca and cb 40 to 50 mV out of
* triode. At 2 um long their 1.2 pF on ca and cb let their noise through above 100 MHz.
XM4A o1a gn ca vss sg13_lv_nmos w={24u*first} l=0.5u ng={max(1,floor(3*first+0.5))}
XM4B o1b gn cb vss sg13_lv_nmos w={24u*first} l=0.5u ng={max(1,floor(3*first+0.5))}

* second stage, cascoded NMOS common source, 75 uA a side a half-unit
* At 1.5 um the cascode's lower Vgs gives M5 20 mV more drain voltage, and M6 stays saturated
* down to 0.39 V of output at ss_hot.
XM5A da g5a vss vss sg13_lv_nmos w={14u*units} l=0.5u ng={3*units}
XM5B db g5b vss vss sg13_lv_nmos w={14u*units} l=0.5u ng={3*units}
XM6A outp gn da vss sg13_lv_nmos w={30u*units} l=1u ng={3*units}
XM6B outn gn db vss sg13_lv_nmos w={30u*units} l=1u ng={3*units}

* second-stage sources, half fixed, half on cmc
* M8 switches with M7, so cmc stays at vcmref at every rate. The fixed half is 2 um long for
* output resistance; the cmc half stays at 1 um because its gate divides the CMFB sense caps.
XM9 m9d g3 vss vss sg13_lv_nmos w={3.5u*units} l=0.5u ng={units}
XM9C gp vcasn m9d vss sg13_lv_nmos w={7u*units} l=0.5u ng={units}
XM10 gp gp vdd vdd sg13_lv_pmos w={13.5u*units} l=1u ng={units}
XM7A outp gp vdd vdd sg13_lv_pmos w={27u*units} l=1u ng={3*units}
XM7B outn gp vdd vdd sg13_lv_pmos w={27u*units} l=1u ng={3*units}
XM8A outp gc vdd vdd sg13_lv_pmos w={14.5u*units} l=0.5u ng={3*units}
XM8B outn gc vdd vdd sg13_lv_pmos w={14.5u*units} l=0.5u ng={3*units}

* cascode bias replica, 5 uA a half-unit
* Current and diode width scale with the leg and the resistor with its inverse, so the lift
* stays near 0.15 V. The bottom switch keeps an idle leg's diode from taking current.
XMBC vcasn gt vdd vdd sg13_lv_pmos w={4u*units} l=1u ng={units}
XMBD vcasn vcasn rc vss sg13_lv_nmos w={2u*units} l=1u ng={units}
XRBC rc rs vss rppd w={1u*units} l=108u
XMBS rs on vss vss sg13_lv_nmos w={2u*units} l=0.13u

.ends ota_leg
