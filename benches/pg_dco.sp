* CICLA DCO for the start-up steps
.include header.spice
.include params.spice
.include cells.spice
.include parents.spice
.include codes.spice

Vdd vdd 0 {vdd}

* code levels from kit buffers with their inputs on the rails; the kit tie cells' inner
* node is too weak at -40 C for the operating point to converge
Xlevel_hi 0 vdd vdd hi BUFx2_ASAP7_75t_L
Xlevel_lo 0 vdd 0 lo BUFx2_ASAP7_75t_L
Cw_hi hi 0 {1f*wire_scale*cap_scale}
Cw_lo lo 0 {1f*wire_scale*cap_scale}

* bias
Xbias vdd 0 hi pbias nbias cicla_bias
Cw_pbias pbias 0 {1f*wire_scale*cap_scale}
Cw_nbias nbias 0 {1f*wire_scale*cap_scale}

* oscillator, its code bits tied inside dco_codes
Xdco vdd 0 hi pbias inj_p inj_n ck_dco hi lo dco_codes

* phase generator as the injection load, injection off, at mid trim and the DCO's codes
Xpg vdd 0 nbias inj_p inj_n ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ck_pg hi lo pg_codes
Cw_inj_p inj_p 0 {1f*wire_scale*cap_scale}
Cw_inj_n inj_n 0 {1f*wire_scale*cap_scale}
Cw_ph0 ph0 0 {1f*wire_scale*cap_scale}
Cw_ph1 ph1 0 {1f*wire_scale*cap_scale}
Cw_ph2 ph2 0 {1f*wire_scale*cap_scale}
Cw_ph3 ph3 0 {1f*wire_scale*cap_scale}
Cw_ph4 ph4 0 {1f*wire_scale*cap_scale}
Cw_ph5 ph5 0 {1f*wire_scale*cap_scale}
Cw_ph6 ph6 0 {1f*wire_scale*cap_scale}
Cw_ph7 ph7 0 {1f*wire_scale*cap_scale}
Cw_ck_pg ck_pg 0 {1f*wire_scale*cap_scale}

* counter clock input; a kit cell output left bare stalls the time step
Xck 0 vdd ck_dco ck_in INVx1_ASAP7_75t_L
Cw_ck_dco ck_dco 0 {1f*wire_scale*cap_scale}
Cw_ck_in ck_in 0 {0.15f*wire_scale*cap_scale}

* Start the ring supply at its running average: a start from the frozen ring's level kicks
* pbias through the header, and pbias then takes tens of ns to recover.
.ic v(inj_p)={ic_high} v(inj_n)={ic_low} v(xdco.x.vring)={vring0}
+ v(ph0)={ic_low} v(ph4)={ic_high} v(ph5)={ic_high} v(ph1)={ic_low}
.tran 1p {tstop} 0 {tmax}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(ck_dco) v(xdco.x.vring)
.endc
.end
