* one switched current leg of the OTA, units half-units of the 10 MS/s current
.subckt ota_leg vdd vss tail o1a o1b outp outn cm1 vbp vcasn cmc on onb units=1

* A leg is switched at the gates of its PMOS sources and its NMOS cascodes, so nothing sits in
* series with the signal path. Each leg has its own load and cascode nodes, so an idle leg's
* loads and M5 carry no current, and every device keeps its density at every rate.

* gate switches
* gp follows vbp and gn follows vcasn while the leg is on; off they sit at the rails.
XSPN gp on vbp vss sg13_lv_nmos w=1u l=0.13u
XSPP gp onb vbp vdd sg13_lv_pmos w=2u l=0.13u
XSPU gp on vdd vdd sg13_lv_pmos w=1u l=0.13u
XSNN gn on vcasn vss sg13_lv_nmos w=1u l=0.13u
XSNP gn onb vcasn vdd sg13_lv_pmos w=2u l=0.13u
XSND gn onb vss vss sg13_lv_nmos w=1u l=0.13u
* gc is inside the common-mode loop, so its switch scales with M8's gate
XSCN gc on cmc vss sg13_lv_nmos w={2u*units} l=0.13u
XSCP gc onb cmc vdd sg13_lv_pmos w={4u*units} l=0.13u
XSCU gc on vdd vdd sg13_lv_pmos w=1u l=0.13u

* tail, 12 bias units a half-unit (W 8u L 1u each)
XMT tail gp vdd vdd sg13_lv_pmos w={96u*units} l=1u ng={12*units}

* first-stage loads, gates on the average of o1a and o1b
* The loads and the second-stage devices share one density, so each output device mirrors 1.17x its load.
XM3A ca cm1 vss vss sg13_lv_nmos w={12u*units} l=0.5u ng={3*units}
XM3B cb cm1 vss vss sg13_lv_nmos w={12u*units} l=0.5u ng={3*units}
* The cascodes run at half the replica's density, which lifts ca and cb 40 to 50 mV out of
* triode. At 2 um long their 1.2 pF on ca and cb let their noise through above 100 MHz.
XM4A o1a gn ca vss sg13_lv_nmos w={48u*units} l=1u ng={6*units}
XM4B o1b gn cb vss sg13_lv_nmos w={48u*units} l=1u ng={6*units}

* second stage, cascoded NMOS common source, 75 uA a side a half-unit
* At 1.5 um the cascode's lower Vgs gives M5 20 mV more drain voltage, and M6 stays saturated
* down to 0.39 V of output at ss_hot.
XM5A da o1a vss vss sg13_lv_nmos w={14u*units} l=0.5u ng={3*units}
XM5B db o1b vss vss sg13_lv_nmos w={14u*units} l=0.5u ng={3*units}
XM6A outp gn da vss sg13_lv_nmos w={40u*units} l=1.5u ng={5*units}
XM6B outn gn db vss sg13_lv_nmos w={40u*units} l=1.5u ng={5*units}

* second-stage sources, half fixed, half on cmc
* M8 switches with M7, so cmc stays at vcmref at every rate. The fixed half is 2 um long for
* output resistance; the cmc half stays at 1 um because its gate divides the CMFB sense caps.
XM7A outp gp vdd vdd sg13_lv_pmos w={54u*units} l=2u ng={5*units}
XM7B outn gp vdd vdd sg13_lv_pmos w={54u*units} l=2u ng={5*units}
XM8A outp gc vdd vdd sg13_lv_pmos w={27u*units} l=1u ng={3*units}
XM8B outn gc vdd vdd sg13_lv_pmos w={27u*units} l=1u ng={3*units}

* cascode bias replica, 5 uA a half-unit
* Current and diode width scale with the leg and the resistor with its inverse, so the lift
* stays near 0.15 V. The bottom switch keeps an idle leg's diode from taking current.
XMBC vcasn gp vdd vdd sg13_lv_pmos w={4u*units} l=1u
XMBD vcasn vcasn rc vss sg13_lv_nmos w={2u*units} l=1u
XRBC rc rs vss rppd w=1u l={116u/units}
XMBS rs on vss vss sg13_lv_nmos w={2u*units} l=0.13u

.ends ota_leg
