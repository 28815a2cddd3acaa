* stage fixture: sources, next-stage load and the scrambler in d_cosim

* supply ramp from 0 V; the run starts with every node discharged (uic)
Vdd vdd_src 0 pwl(0 0 100n {vdd})
Rdd vdd_src vdd 1

* references through 50 ohm, the ladder on its own pins
Vrp vrefp_src 0 0.8
Rrp vrefp_src vrefp 50
Vrn vrefn_src 0 0.4
Rrn vrefn_src vrefn 50
Vcm vcm_src 0 0.6
Rcm vcm_src vcm 50
Vrpl vrefp_ladder_src 0 0.8
Rrpl vrefp_ladder_src vrefp_ladder 50
Vrnl vrefn_ladder_src 0 0.4
Rrnl vrefn_ladder_src vrefn_ladder 50

* clock through 50 ohm; p1 while it is high
Rclk clk_src clk 50

* rate and power-down pins through 50 ohm
Rrate0 rate0_src rate0 50
Rrate1 rate1_src rate1 50
Rpd pd_src pd 50

* input through 50 ohm
Rinp vinp_src vinp 50
Rinn vinn_src vinn 50

Xstage vdd 0 clk vinp vinn vrefp vrefn vcm vrefp_ladder vrefn_ladder outp outn
+ th0 th1 th2 th3 th4 th5 pos0 pos1 pos2 neg0 neg1 neg2 trim_q0 trim_q1 trim_q2 trim_q3 clk_logic
+ rate0 rate1 pd stage

* next stage: two 100 fF units a side, sampling our residue in our hold phase
.subckt next_stage vdd in vcm p2 p2b p1 p1b
XNs in p2 top 0 sg13_lv_nmos w=2u l=0.13u
XPs in p2b top vdd sg13_lv_pmos w=4u l=0.13u
XNr vcm p1 top 0 sg13_lv_nmos w=1u l=0.13u
XPr vcm p1b top vdd sg13_lv_pmos w=2u l=0.13u
XC1 top 0 cap_cmim w=8.1u l=8.1u
XC2 top 0 cap_cmim w=8.1u l=8.1u
* two comparator inputs of the next stage
Ccomp in 0 10f
.ends next_stage
Xloadp vdd outp vcm xstage.p2 xstage.p2b xstage.p1 xstage.p1b next_stage
Xloadn vdd outn vcm xstage.p2 xstage.p2b xstage.p1 xstage.p1b next_stage

* scrambler logic through bridges
Athr [clk_logic rst_n freeze th0 th1 th2 th3 th4 th5 trim0 trim1 trim2 trim3]
+ [d_clk d_rst d_freeze d_th0 d_th1 d_th2 d_th3 d_th4 d_th5 d_trim0 d_trim1 d_trim2 d_trim3] to_logic
.model to_logic adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=50p fall_delay=50p)
Alogic [d_clk d_rst d_freeze d_th0 d_th1 d_th2 d_th3 d_th4 d_th5 d_trim0 d_trim1 d_trim2 d_trim3]
+ [d_pos0 d_pos1 d_pos2 d_neg0 d_neg1 d_neg2 d_code0 d_code1 d_code2 d_trim_q0 d_trim_q1 d_trim_q2 d_trim_q3] scrambler
.model scrambler d_cosim simulation="ivlng" sim_args=["dem_scrambler_cosim.vvp"] delay=1e-12
Afrom [d_pos0 d_pos1 d_pos2 d_neg0 d_neg1 d_neg2 d_code0 d_code1 d_code2 d_trim_q0 d_trim_q1 d_trim_q2 d_trim_q3]
+ [pos0 pos1 pos2 neg0 neg1 neg2 code0 code1 code2 trim_q0 trim_q1 trim_q2 trim_q3] from_logic
.model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* control inputs of the logic through 50 ohm
Rrst rst_src rst_n 50
Rfreeze freeze_src freeze 50
Rtrim0 trim0_src trim0 50
Rtrim1 trim1_src trim1 50
Rtrim2 trim2_src trim2 50
Rtrim3 trim3_src trim3 50
