* CICLA cycle counter, behavioural

* The same flops as the transistor counter: a 2:1 clock mux, a six-bit ripple
* counter, the fall copy sampled when the reference is retimed by the counted
* clock's falling edge, the rise copy when it is retimed by a rising and then a
* falling edge, and both copies retimed to the reference's falling edge. count_en
* passes two flops on the counted clock and then gates bit 0, clear resets the
* eleven bits and the overflow flag.
.subckt cicla_counter vdd vss ck_dco ck_pg sel_pg ref cnt_a5 cnt_a4 cnt_a3 cnt_a2 cnt_a1 cnt_a0
+ cnt_b5 cnt_b4 cnt_b3 cnt_b2 cnt_b1 cnt_b0 count_en clear cnt10 cnt9 cnt8 cnt7 cnt6 cnt5 cnt4
+ cnt3 cnt2 cnt1 cnt0 ovf

* bridges
Ain [ck_dco ck_pg sel_pg ref count_en clear] [dco pg sel refd count_en_d clear_d] counter_in
.model counter_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)

* select the counted clock
Asel_n sel sel_n counter_inv
Apick_pg [sel pg] from_pg counter_and
Apick_dco [sel_n dco] from_dco counter_and
Amux [from_pg from_dco] clk counter_or
Aclk_n clk clk_n counter_inv
Aref_n refd ref_n counter_inv

* bring count_en into the counted clock's domain
Aenable1 count_en_d clk NULL NULL enable1 NULL counter_flop
Aenable2 enable1 clk NULL NULL enable NULL counter_flop

* count
Atoggle0 [bit0 enable] toggle0 counter_xor
Abit0 toggle0 clk NULL clear_d bit0 bit0_n counter_flop
Abit1 bit1_n bit0_n NULL clear_d bit1 bit1_n counter_flop
Abit2 bit2_n bit1_n NULL clear_d bit2 bit2_n counter_flop
Abit3 bit3_n bit2_n NULL clear_d bit3 bit3_n counter_flop
Abit4 bit4_n bit3_n NULL clear_d bit4 bit4_n counter_flop
Abit5 bit5_n bit4_n NULL clear_d bit5 bit5_n counter_flop
Abit6 bit6_n bit5_n NULL clear_d bit6 bit6_n counter_flop
Abit7 bit7_n bit6_n NULL clear_d bit7 bit7_n counter_flop
Abit8 bit8_n bit7_n NULL clear_d bit8 bit8_n counter_flop
Abit9 bit9_n bit8_n NULL clear_d bit9 bit9_n counter_flop
Abit10 bit10_n bit9_n NULL clear_d bit10 bit10_n counter_flop

* flag the wrap past 2047
Ahigh high counter_high
Aoverflow high bit10_n NULL clear_d overflow NULL counter_flop

* retime the reference to the counted clock
Afall refd clk_n NULL NULL sample_a NULL counter_flop
Arise refd clk NULL NULL rise NULL counter_flop
Arise_fall rise clk_n NULL NULL sample_b NULL counter_flop

* sample both copies
Ahold_a0 bit0 sample_a NULL NULL held_a0 NULL counter_flop
Ahold_a1 bit1 sample_a NULL NULL held_a1 NULL counter_flop
Ahold_a2 bit2 sample_a NULL NULL held_a2 NULL counter_flop
Ahold_a3 bit3 sample_a NULL NULL held_a3 NULL counter_flop
Ahold_a4 bit4 sample_a NULL NULL held_a4 NULL counter_flop
Ahold_a5 bit5 sample_a NULL NULL held_a5 NULL counter_flop
Ahold_b0 bit0 sample_b NULL NULL held_b0 NULL counter_flop
Ahold_b1 bit1 sample_b NULL NULL held_b1 NULL counter_flop
Ahold_b2 bit2 sample_b NULL NULL held_b2 NULL counter_flop
Ahold_b3 bit3 sample_b NULL NULL held_b3 NULL counter_flop
Ahold_b4 bit4 sample_b NULL NULL held_b4 NULL counter_flop
Ahold_b5 bit5 sample_b NULL NULL held_b5 NULL counter_flop

* retime to the reference's falling edge
Aout_a0 held_a0 ref_n NULL NULL out_a0 NULL counter_flop
Aout_a1 held_a1 ref_n NULL NULL out_a1 NULL counter_flop
Aout_a2 held_a2 ref_n NULL NULL out_a2 NULL counter_flop
Aout_a3 held_a3 ref_n NULL NULL out_a3 NULL counter_flop
Aout_a4 held_a4 ref_n NULL NULL out_a4 NULL counter_flop
Aout_a5 held_a5 ref_n NULL NULL out_a5 NULL counter_flop
Aout_b0 held_b0 ref_n NULL NULL out_b0 NULL counter_flop
Aout_b1 held_b1 ref_n NULL NULL out_b1 NULL counter_flop
Aout_b2 held_b2 ref_n NULL NULL out_b2 NULL counter_flop
Aout_b3 held_b3 ref_n NULL NULL out_b3 NULL counter_flop
Aout_b4 held_b4 ref_n NULL NULL out_b4 NULL counter_flop
Aout_b5 held_b5 ref_n NULL NULL out_b5 NULL counter_flop

* drive the outputs
Aout [out_a5 out_a4 out_a3 out_a2 out_a1 out_a0 out_b5 out_b4 out_b3 out_b2 out_b1 out_b0]
+ [cnt_a5 cnt_a4 cnt_a3 cnt_a2 cnt_a1 cnt_a0 cnt_b5 cnt_b4 cnt_b3 cnt_b2 cnt_b1 cnt_b0] counter_level
Acount [bit10 bit9 bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 overflow]
+ [cnt10 cnt9 cnt8 cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 ovf] counter_level
.model counter_level dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)

.model counter_flop d_dff(clk_delay={bhv_counter_delay} set_delay=1e-12 reset_delay=1e-12
+ rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model counter_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model counter_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model counter_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model counter_xor d_xor(rise_delay=1e-12 fall_delay=1e-12)
.model counter_high d_pullup

.ends cicla_counter
