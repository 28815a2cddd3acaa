* scrambler in d_cosim: every element switches both ways
Vclk clk 0 pulse(0 1.2 50n 100p 100p 50n 100n)
Vrst rst 0 pwl(0 0 120n 0 121n 1.2)
Vfreeze freeze 0 0
Vth th 0 pulse(0 1.2 0 100p 100p 300n 600n)
Vtrim trim 0 0

* bridges with explicit delays
Aadc [clk rst freeze th th th th th th trim trim trim trim] [dclk drst dfreeze d0 d1 d2 d3 d4 d5 dt0 dt1 dt2 dt3] adc1
.model adc1 adc_bridge(in_low=0.4 in_high=0.8 rise_delay=10p fall_delay=10p)
Alogic [dclk drst dfreeze d0 d1 d2 d3 d4 d5 dt0 dt1 dt2 dt3] [p0 p1 p2 n0 n1 n2 c0 c1 c2 q0 q1 q2 q3] logic1
.model logic1 d_cosim simulation="ivlng" sim_args=["dem_scrambler_cosim.vvp"] delay=1e-12
Adac [p0 p1 p2 n0 n1 n2] [ap0 ap1 ap2 an0 an1 an2] dac1
.model dac1 dac_bridge(out_low=0 out_high=1.2 t_rise=100p t_fall=100p)
R0 ap0 0 1k
R1 ap1 0 1k
R2 ap2 0 1k
R3 an0 0 1k
R4 an1 0 1k
R5 an2 0 1k

.tran 1n 2u
.control
run
meas tran pos0_swing pp v(ap0)
meas tran pos1_swing pp v(ap1)
meas tran pos2_swing pp v(ap2)
meas tran neg0_swing pp v(an0)
meas tran neg1_swing pp v(an1)
meas tran neg2_swing pp v(an2)
.endc
.end
