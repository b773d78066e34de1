* CICLA TDC, behavioural

* Flop k compares ph_tdc k with ph_tdc k+4 at the reference's rising edge and
* holds its decision for the cycle, bhv_tdc_delay after the edge.
.subckt cicla_tdc vdd vss ref ph_tdc0 ph_tdc1 ph_tdc2 ph_tdc3 ph_tdc4 ph_tdc5 ph_tdc6 ph_tdc7
+ tdc0 tdc1 tdc2 tdc3 tdc4 tdc5 tdc6 tdc7

* differences
Bd0 d0 vss V = V(ph_tdc0,vss) - V(ph_tdc4,vss)
Bd1 d1 vss V = V(ph_tdc1,vss) - V(ph_tdc5,vss)
Bd2 d2 vss V = V(ph_tdc2,vss) - V(ph_tdc6,vss)
Bd3 d3 vss V = V(ph_tdc3,vss) - V(ph_tdc7,vss)
Bd4 d4 vss V = V(ph_tdc4,vss) - V(ph_tdc0,vss)
Bd5 d5 vss V = V(ph_tdc5,vss) - V(ph_tdc1,vss)
Bd6 d6 vss V = V(ph_tdc6,vss) - V(ph_tdc2,vss)
Bd7 d7 vss V = V(ph_tdc7,vss) - V(ph_tdc3,vss)

* bridges into the flops
Aref [ref] [clk] tdc_clock
.model tdc_clock adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)
Asign [d0 d1 d2 d3 d4 d5 d6 d7] [s0 s1 s2 s3 s4 s5 s6 s7] tdc_sign
.model tdc_sign adc_bridge(in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12)

* sample
Aff0 s0 clk NULL NULL q0 NULL tdc_flop
Aff1 s1 clk NULL NULL q1 NULL tdc_flop
Aff2 s2 clk NULL NULL q2 NULL tdc_flop
Aff3 s3 clk NULL NULL q3 NULL tdc_flop
Aff4 s4 clk NULL NULL q4 NULL tdc_flop
Aff5 s5 clk NULL NULL q5 NULL tdc_flop
Aff6 s6 clk NULL NULL q6 NULL tdc_flop
Aff7 s7 clk NULL NULL q7 NULL tdc_flop
.model tdc_flop d_dff(clk_delay={bhv_tdc_delay} rise_delay=1e-12 fall_delay=1e-12 ic=0)

* drive the outputs
Aout [q0 q1 q2 q3 q4 q5 q6 q7] [tdc0 tdc1 tdc2 tdc3 tdc4 tdc5 tdc6 tdc7] tdc_level
.model tdc_level dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)

.ends cicla_tdc
