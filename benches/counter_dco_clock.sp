* DCO clock for the counter window testbench

* Oscillator, its code bits tied inside dco_codes
Xdco vdd 0 hi pbias inj_p inj_n ck_dco hi lo dco_codes

* Load the injection outputs as the phase generator's input pairs do
Xinj_p1 0 vdd inj_p inj_p1 INVx1_ASAP7_75t_L
Xinj_p2 0 vdd inj_p inj_p2 INVx1_ASAP7_75t_L
Xinj_n1 0 vdd inj_n inj_n1 INVx1_ASAP7_75t_L
Xinj_n2 0 vdd inj_n inj_n2 INVx1_ASAP7_75t_L
Cw_inj_p inj_p 0 {1f*wire_scale*cap_scale}
Cw_inj_n inj_n 0 {1f*wire_scale*cap_scale}
Cw_inj_p1 inj_p1 0 {0.15f*wire_scale*cap_scale}
Cw_inj_p2 inj_p2 0 {0.15f*wire_scale*cap_scale}
Cw_inj_n1 inj_n1 0 {0.15f*wire_scale*cap_scale}
Cw_inj_n2 inj_n2 0 {0.15f*wire_scale*cap_scale}

* Hold the phase generator's clock low
Xhold_pg 0 vdd lo ck_pg BUFx2_ASAP7_75t_L

* Start the ring in its differential mode with its supply near its running level
.ic v(inj_p)={vdd} v(inj_n)=0 v(xdco.x.vring)={ring_start}
