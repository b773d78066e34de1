* CICLA DCO noise fixture

Vdd vdd 0 {vdd}

* Tie the code bits to kit buffers on the rails
Xlevel_hi 0 vdd vdd hi BUFx2_ASAP7_75t_L
Xlevel_lo 0 vdd 0 lo BUFx2_ASAP7_75t_L
Cw_hi hi 0 {1f*wire_scale*cap_scale}
Cw_lo lo 0 {1f*wire_scale*cap_scale}

* Bias and oscillator
Xbias vdd 0 hi pbias nbias cicla_bias
Xdco vdd 0 hi pbias inj_p inj_n ck_dco p1 n1 p3 n3 vring hi lo dco_codes
Cw_pbias pbias 0 {1f*wire_scale*cap_scale}
Cw_nbias nbias 0 {1f*wire_scale*cap_scale}

* Load the outputs as in the DCO bench
Xinj_p1 0 vdd inj_p inj_p1 INVx1_ASAP7_75t_L
Xinj_p2 0 vdd inj_p inj_p2 INVx1_ASAP7_75t_L
Xinj_n1 0 vdd inj_n inj_n1 INVx1_ASAP7_75t_L
Xinj_n2 0 vdd inj_n inj_n2 INVx1_ASAP7_75t_L
Xcount 0 vdd ck_dco ck_count INVx1_ASAP7_75t_L
Nmirror vdd nbias 0 0 nmos_lvt l=60n nfin=64 $ PG trim sink and its pbias copy, gates only
Cw_inj_p inj_p 0 {1f*wire_scale*cap_scale}
Cw_inj_n inj_n 0 {1f*wire_scale*cap_scale}
Cw_ck_dco ck_dco 0 {1f*wire_scale*cap_scale}
Cw_inj_p1 inj_p1 0 {0.15f*wire_scale*cap_scale}
Cw_inj_p2 inj_p2 0 {0.15f*wire_scale*cap_scale}
Cw_inj_n1 inj_n1 0 {0.15f*wire_scale*cap_scale}
Cw_inj_n2 inj_n2 0 {0.15f*wire_scale*cap_scale}
Cw_ck_count ck_count 0 {1f*wire_scale*cap_scale}
