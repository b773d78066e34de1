CICLA counter gated window testbench
.include header.spice
.include params.spice
.include cells.spice
.include codes.spice
.include window.spice

Vdd vdd 0 {vdd}

* Ramp the counter's own supply once the transient starts. The operating point then
* sees the counter unpowered, because its dynamic nodes have no DC solution, while the
* bias and the ring start from theirs.
Vcount vcount 0 pwl(0 0 {count_ramp} {vdd})

* Code levels from kit buffers with their inputs on the rails
Xlevel_hi 0 vdd vdd hi BUFx2_ASAP7_75t_L
Xlevel_lo 0 vdd 0 lo BUFx2_ASAP7_75t_L
Cw_hi hi 0 {1f*wire_scale*cap_scale}
Cw_lo lo 0 {1f*wire_scale*cap_scale}

* Bias
Xbias vdd 0 hi pbias nbias cicla_bias
Cw_pbias pbias 0 {1f*wire_scale*cap_scale}
Cw_nbias nbias 0 {1f*wire_scale*cap_scale}

* The counted block and its loads, from the case's clock file
.include clock.spice
Cw_ck_dco ck_dco 0 {1f*wire_scale*cap_scale}
Cw_ck_pg ck_pg 0 {1f*wire_scale*cap_scale}

* Reference through two kit buffers
Vref ref_src 0 pulse(0 {vdd} {ref_delay} 20p 20p {ref_period/2-20p} {ref_period})
Xbuf_ref1 0 vdd ref_src ref_mid BUFx2_ASAP7_75t_L
Xbuf_ref2 0 vdd ref_mid ref BUFx2_ASAP7_75t_L
Cw_ref ref 0 {5f*wire_scale*cap_scale}
Cw_ref_mid ref_mid 0 {1f*wire_scale*cap_scale}

* Window controls and select from kit buffers, as the logic drives them
Vsel sel_src 0 {select*vdd}
Xbuf_sel 0 vdd sel_src sel_pg BUFx2_ASAP7_75t_L
Xbuf_count_en 0 vdd count_en_src count_en BUFx2_ASAP7_75t_L
Xbuf_clear 0 vdd clear_src clear BUFx2_ASAP7_75t_L
Cw_sel_pg sel_pg 0 {1f*wire_scale*cap_scale}
Cw_count_en count_en 0 {1f*wire_scale*cap_scale}
Cw_clear clear 0 {1f*wire_scale*cap_scale}

Xcounter vcount 0 ck_dco ck_pg sel_pg ref cnt_a5 cnt_a4 cnt_a3 cnt_a2 cnt_a1 cnt_a0
+ cnt_b5 cnt_b4 cnt_b3 cnt_b2 cnt_b1 cnt_b0 count_en clear
+ cnt10 cnt9 cnt8 cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 ovf cicla_counter

* Load the counter outputs with the wires to the logic
Ca0 cnt_a0 0 {1f*wire_scale*cap_scale}
Ca1 cnt_a1 0 {1f*wire_scale*cap_scale}
Ca2 cnt_a2 0 {1f*wire_scale*cap_scale}
Ca3 cnt_a3 0 {1f*wire_scale*cap_scale}
Ca4 cnt_a4 0 {1f*wire_scale*cap_scale}
Ca5 cnt_a5 0 {1f*wire_scale*cap_scale}
Cb0 cnt_b0 0 {1f*wire_scale*cap_scale}
Cb1 cnt_b1 0 {1f*wire_scale*cap_scale}
Cb2 cnt_b2 0 {1f*wire_scale*cap_scale}
Cb3 cnt_b3 0 {1f*wire_scale*cap_scale}
Cb4 cnt_b4 0 {1f*wire_scale*cap_scale}
Cb5 cnt_b5 0 {1f*wire_scale*cap_scale}
Cc0 cnt0 0 {1f*wire_scale*cap_scale}
Cc1 cnt1 0 {1f*wire_scale*cap_scale}
Cc2 cnt2 0 {1f*wire_scale*cap_scale}
Cc3 cnt3 0 {1f*wire_scale*cap_scale}
Cc4 cnt4 0 {1f*wire_scale*cap_scale}
Cc5 cnt5 0 {1f*wire_scale*cap_scale}
Cc6 cnt6 0 {1f*wire_scale*cap_scale}
Cc7 cnt7 0 {1f*wire_scale*cap_scale}
Cc8 cnt8 0 {1f*wire_scale*cap_scale}
Cc9 cnt9 0 {1f*wire_scale*cap_scale}
Cc10 cnt10 0 {1f*wire_scale*cap_scale}
Covf ovf 0 {1f*wire_scale*cap_scale}

* Keep only what the bench reads
.save v(ref) v(ck_dco) v(ck_pg) v(count_en) v(clear) v(sel_pg)
+ v(cnt10) v(cnt9) v(cnt8) v(cnt7) v(cnt6) v(cnt5) v(cnt4) v(cnt3) v(cnt2) v(cnt1) v(cnt0) v(ovf)

.csparam stop_time={stop_time}
.csparam max_step={max_step}

* Loosen abstol because the kit buffers' milliohm resistors otherwise cost about
* 20 Newton iterations at every time point
.option klu abstol=1e-10

.control
set num_threads=1
tran 5p $&stop_time 0 $&max_step
rusage tranpoints

* Keep the clock and control edges at full resolution
set wr_singlescale
set wr_vecnames
wrdata edges.dat v(ref) v(ck_dco) v(ck_pg) v(count_en) v(clear) v(sel_pg)

* Resample the count on the 5 ps grid
linearize v(cnt10) v(cnt9) v(cnt8) v(cnt7) v(cnt6) v(cnt5) v(cnt4) v(cnt3) v(cnt2) v(cnt1) v(cnt0) v(ovf)
wrdata levels.dat v(cnt10) v(cnt9) v(cnt8) v(cnt7) v(cnt6) v(cnt5) v(cnt4) v(cnt3) v(cnt2) v(cnt1) v(cnt0) v(ovf)
echo "counter window run done"
.endc
.end
