* non-overlapping two-phase clock with early, delayed and latch phases
.subckt clockgen vdd vss clk p1 p1b p1e p1eb p2 p2b p2e p2eb p2d p2db lat latb clk_logic pd

* Every delay below is a long-channel inverter followed by a minimum inverter that squares
* its edge. Long channels track process and temperature better than short ones, which keeps
* the non-overlap between 0.5 ns (ff_cold) and 1.5 ns (ss_hot).

* clock input, held in power-down
* A NOR of clk and pd holds clkb0 low in power-down, so nothing behind it toggles with the
* running clock. With a plain inverter the clock buffers drew 0.23 uA per 10 MHz at tt, 0.72 uA
* of the 0.88 uA in power-down at 30 MS/s. The series PMOS are twice as wide to keep the edge.
XMI1N clkb0 clk vss vss sg13_lv_nmos w=1u l=0.13u
XMI1M clkb0 pd vss vss sg13_lv_nmos w=0.5u l=0.13u
XMI1Q clkp pd vdd vdd sg13_lv_pmos w=4u l=0.13u
XMI1P clkb0 clk clkp vdd sg13_lv_pmos w=4u l=0.13u
XMI2N clk0 clkb0 vss vss sg13_lv_nmos w=1u l=0.13u
XMI2P clk0 clkb0 vdd vdd sg13_lv_pmos w=2u l=0.13u

* phase 1 latch gate, released by p2 low and held by pd
* pd holds both latch gates low, so p1, p2 and their early and delayed phases stay low and every
* switch of the stage is open. lat then stays high, where the comparators draw no current.
XM1NA n1 clkb0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XM1NB n1 p2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XM1NC n1 pd vss vss sg13_lv_nmos w=0.5u l=0.13u
XM1PC n1t pd vdd vdd sg13_lv_pmos w=4u l=0.13u
XM1PA n1s clkb0 n1t vdd sg13_lv_pmos w=3u l=0.13u
XM1PB n1 p2 n1s vdd sg13_lv_pmos w=3u l=0.13u

* phase 1 non-overlap delay
XM1A1N a11 n1 vss vss sg13_lv_nmos w=0.3u l=1.05u
XM1A1P a11 n1 vdd vdd sg13_lv_pmos w=0.6u l=1.05u
XM1A2N a12 a11 vss vss sg13_lv_nmos w=0.5u l=0.13u
XM1A2P a12 a11 vdd vdd sg13_lv_pmos w=1u l=0.13u
XM1A3N a13 a12 vss vss sg13_lv_nmos w=0.3u l=1.05u
XM1A3P a13 a12 vdd vdd sg13_lv_pmos w=0.6u l=1.05u
XM1A4N x1 a13 vss vss sg13_lv_nmos w=1.5u l=0.13u
XM1A4P x1 a13 vdd vdd sg13_lv_pmos w=3u l=0.13u

* phase 1 lead delay
XM1B1N b11 x1 vss vss sg13_lv_nmos w=0.3u l=0.6u
XM1B1P b11 x1 vdd vdd sg13_lv_pmos w=0.6u l=0.6u
XM1B2N b12 b11 vss vss sg13_lv_nmos w=0.5u l=0.13u
XM1B2P b12 b11 vdd vdd sg13_lv_pmos w=1u l=0.13u
XM1B3N b13 b12 vss vss sg13_lv_nmos w=0.3u l=0.6u
XM1B3P b13 b12 vdd vdd sg13_lv_pmos w=0.6u l=0.6u
XM1B4N y1 b13 vss vss sg13_lv_nmos w=0.5u l=0.13u
XM1B4P y1 b13 vdd vdd sg13_lv_pmos w=1u l=0.13u

* p1 rises with x1 and falls with y1
XM1ONA z1 x1 vss vss sg13_lv_nmos w=1u l=0.13u
XM1ONB z1 y1 vss vss sg13_lv_nmos w=1u l=0.13u
XM1OPA z1s x1 vdd vdd sg13_lv_pmos w=4u l=0.13u
XM1OPB z1 y1 z1s vdd sg13_lv_pmos w=4u l=0.13u
XM1QN q1 z1 vss vss sg13_lv_nmos w=3u l=0.13u
XM1QP q1 z1 vdd vdd sg13_lv_pmos w=6u l=0.13u

* p1 and p1b drivers
* p1b carries 40 um of PMOS gate and p1 22 um of NMOS gate, with their wire loads
XM1BN p1b q1 vss vss sg13_lv_nmos w=6u l=0.13u
XM1BP p1b q1 vdd vdd sg13_lv_pmos w=12u l=0.13u
XM1UN u1 q1 vss vss sg13_lv_nmos w=2u l=0.13u
XM1UP u1 q1 vdd vdd sg13_lv_pmos w=4u l=0.13u
XM1DN p1 u1 vss vss sg13_lv_nmos w=6u l=0.13u
XM1DP p1 u1 vdd vdd sg13_lv_pmos w=12u l=0.13u

* p1e and p1eb
XM1EN e1 x1 vss vss sg13_lv_nmos w=2u l=0.13u
XM1EP e1 x1 vdd vdd sg13_lv_pmos w=4u l=0.13u
XM1FN p1e e1 vss vss sg13_lv_nmos w=3u l=0.13u
XM1FP p1e e1 vdd vdd sg13_lv_pmos w=6u l=0.13u
XM1GN p1eb p1e vss vss sg13_lv_nmos w=1u l=0.13u
XM1GP p1eb p1e vdd vdd sg13_lv_pmos w=2u l=0.13u

* lat, low while p1e is high
* lat drives six comparators, 16 um x 0.5 um of switch gate and four reset gates each, about 0.5 pF
XMLAN l1 e1 vss vss sg13_lv_nmos w=4u l=0.13u
XMLAP l1 e1 vdd vdd sg13_lv_pmos w=8u l=0.13u
XMLBN lat l1 vss vss sg13_lv_nmos w=16u l=0.13u
XMLBP lat l1 vdd vdd sg13_lv_pmos w=32u l=0.13u
XMLCN latb lat vss vss sg13_lv_nmos w=1u l=0.13u
XMLCP latb lat vdd vdd sg13_lv_pmos w=2u l=0.13u

* scrambler clock, rises with p1
XMCAN c1 q1 vss vss sg13_lv_nmos w=1u l=0.13u
XMCAP c1 q1 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMCBN clk_logic c1 vss vss sg13_lv_nmos w=2u l=0.13u
XMCBP clk_logic c1 vdd vdd sg13_lv_pmos w=4u l=0.13u

* phase 2 latch gate, released by p1 low and held by pd
XM2NA n2 clk0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XM2NB n2 p1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XM2NC n2 pd vss vss sg13_lv_nmos w=0.5u l=0.13u
XM2PC n2t pd vdd vdd sg13_lv_pmos w=4u l=0.13u
XM2PA n2s clk0 n2t vdd sg13_lv_pmos w=3u l=0.13u
XM2PB n2 p1 n2s vdd sg13_lv_pmos w=3u l=0.13u

* phase 2 non-overlap delay
XM2A1N a21 n2 vss vss sg13_lv_nmos w=0.3u l=1.05u
XM2A1P a21 n2 vdd vdd sg13_lv_pmos w=0.6u l=1.05u
XM2A2N a22 a21 vss vss sg13_lv_nmos w=0.5u l=0.13u
XM2A2P a22 a21 vdd vdd sg13_lv_pmos w=1u l=0.13u
XM2A3N a23 a22 vss vss sg13_lv_nmos w=0.3u l=1.05u
XM2A3P a23 a22 vdd vdd sg13_lv_pmos w=0.6u l=1.05u
XM2A4N x2 a23 vss vss sg13_lv_nmos w=1u l=0.13u
XM2A4P x2 a23 vdd vdd sg13_lv_pmos w=2u l=0.13u

* phase 2 lead delay
XM2B1N b21 x2 vss vss sg13_lv_nmos w=0.3u l=0.6u
XM2B1P b21 x2 vdd vdd sg13_lv_pmos w=0.6u l=0.6u
XM2B2N b22 b21 vss vss sg13_lv_nmos w=0.5u l=0.13u
XM2B2P b22 b21 vdd vdd sg13_lv_pmos w=1u l=0.13u
XM2B3N b23 b22 vss vss sg13_lv_nmos w=0.3u l=0.6u
XM2B3P b23 b22 vdd vdd sg13_lv_pmos w=0.6u l=0.6u
XM2B4N y2 b23 vss vss sg13_lv_nmos w=0.5u l=0.13u
XM2B4P y2 b23 vdd vdd sg13_lv_pmos w=1u l=0.13u

* p2 rises with x2 and falls with y2
XM2ONA z2 x2 vss vss sg13_lv_nmos w=1u l=0.13u
XM2ONB z2 y2 vss vss sg13_lv_nmos w=1u l=0.13u
XM2OPA z2s x2 vdd vdd sg13_lv_pmos w=4u l=0.13u
XM2OPB z2 y2 z2s vdd sg13_lv_pmos w=4u l=0.13u
XM2QN q2 z2 vss vss sg13_lv_nmos w=2u l=0.13u
XM2QP q2 z2 vdd vdd sg13_lv_pmos w=4u l=0.13u

* p2 and p2b drivers
XM2BN p2b q2 vss vss sg13_lv_nmos w=4u l=0.13u
XM2BP p2b q2 vdd vdd sg13_lv_pmos w=8u l=0.13u
XM2UN u2 q2 vss vss sg13_lv_nmos w=1u l=0.13u
XM2UP u2 q2 vdd vdd sg13_lv_pmos w=2u l=0.13u
XM2DN p2 u2 vss vss sg13_lv_nmos w=4u l=0.13u
XM2DP p2 u2 vdd vdd sg13_lv_pmos w=8u l=0.13u

* p2e and p2eb, the next stage's sampling edge
XM2EN e2 x2 vss vss sg13_lv_nmos w=1u l=0.13u
XM2EP e2 x2 vdd vdd sg13_lv_pmos w=2u l=0.13u
XM2FN p2e e2 vss vss sg13_lv_nmos w=3u l=0.13u
XM2FP p2e e2 vdd vdd sg13_lv_pmos w=6u l=0.13u
XM2GN p2eb p2e vss vss sg13_lv_nmos w=2u l=0.13u
XM2GP p2eb p2e vdd vdd sg13_lv_pmos w=4u l=0.13u

* p2d delay, started from y2
XMDA1N d21 y2 vss vss sg13_lv_nmos w=0.3u l=2.6u
XMDA1P d21 y2 vdd vdd sg13_lv_pmos w=0.6u l=2.6u
XMDA2N d22 d21 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMDA2P d22 d21 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMDA3N d23 d22 vss vss sg13_lv_nmos w=0.3u l=2.6u
XMDA3P d23 d22 vdd vdd sg13_lv_pmos w=0.6u l=2.6u
XMDA4N d24 d23 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMDA4P d24 d23 vdd vdd sg13_lv_pmos w=1u l=0.13u

* p2d rises late and falls with y2, two gates ahead of p2
XMDGN g2 y2 g2s vss sg13_lv_nmos w=2u l=0.13u
XMDHN g2s d24 vss vss sg13_lv_nmos w=2u l=0.13u
XMDGP g2 y2 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMDHP g2 d24 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMDDN p2d g2 vss vss sg13_lv_nmos w=3u l=0.13u
XMDDP p2d g2 vdd vdd sg13_lv_pmos w=6u l=0.13u
XMDBN p2db p2d vss vss sg13_lv_nmos w=1u l=0.13u
XMDBP p2db p2d vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends clockgen
