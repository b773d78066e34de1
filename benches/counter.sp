CICLA counter slip testbench
.include header.spice
.include params.spice
.include cells.spice
.include parents.spice

vsupply vdd 0 {vdd}

* Eight phases as the PG gives them, each through a kit buffer
vph0 ph_src0 0 pulse(0 {vdd} {phase_delay+0*period/8} 20p 20p {period/2-20p} {period})
vph1 ph_src1 0 pulse(0 {vdd} {phase_delay+1*period/8} 20p 20p {period/2-20p} {period})
vph2 ph_src2 0 pulse(0 {vdd} {phase_delay+2*period/8} 20p 20p {period/2-20p} {period})
vph3 ph_src3 0 pulse(0 {vdd} {phase_delay+3*period/8} 20p 20p {period/2-20p} {period})
vph4 ph_src4 0 pulse(0 {vdd} {phase_delay+4*period/8} 20p 20p {period/2-20p} {period})
vph5 ph_src5 0 pulse(0 {vdd} {phase_delay+5*period/8} 20p 20p {period/2-20p} {period})
vph6 ph_src6 0 pulse(0 {vdd} {phase_delay+6*period/8} 20p 20p {period/2-20p} {period})
vph7 ph_src7 0 pulse(0 {vdd} {phase_delay+7*period/8} 20p 20p {period/2-20p} {period})
xbph0 0 vdd ph_src0 ph0 BUFx2_ASAP7_75t_L
xbph1 0 vdd ph_src1 ph1 BUFx2_ASAP7_75t_L
xbph2 0 vdd ph_src2 ph2 BUFx2_ASAP7_75t_L
xbph3 0 vdd ph_src3 ph3 BUFx2_ASAP7_75t_L
xbph4 0 vdd ph_src4 ph4 BUFx2_ASAP7_75t_L
xbph5 0 vdd ph_src5 ph5 BUFx2_ASAP7_75t_L
xbph6 0 vdd ph_src6 ph6 BUFx2_ASAP7_75t_L
xbph7 0 vdd ph_src7 ph7 BUFx2_ASAP7_75t_L
xbckpg 0 vdd ph_src0 ck_pg BUFx2_ASAP7_75t_L

* Output buffers into their sampler loads, taps to the TDC
xout0 vdd 0 ph0 ph_tdc0 ph_out0 cicla_outbuf
xout1 vdd 0 ph1 ph_tdc1 ph_out1 cicla_outbuf
xout2 vdd 0 ph2 ph_tdc2 ph_out2 cicla_outbuf
xout3 vdd 0 ph3 ph_tdc3 ph_out3 cicla_outbuf
xout4 vdd 0 ph4 ph_tdc4 ph_out4 cicla_outbuf
xout5 vdd 0 ph5 ph_tdc5 ph_out5 cicla_outbuf
xout6 vdd 0 ph6 ph_tdc6 ph_out6 cicla_outbuf
xout7 vdd 0 ph7 ph_tdc7 ph_out7 cicla_outbuf
cload0 ph_out0 0 {20f*wire_scale*cap_scale}
cload1 ph_out1 0 {20f*wire_scale*cap_scale}
cload2 ph_out2 0 {20f*wire_scale*cap_scale}
cload3 ph_out3 0 {20f*wire_scale*cap_scale}
cload4 ph_out4 0 {20f*wire_scale*cap_scale}
cload5 ph_out5 0 {20f*wire_scale*cap_scale}
cload6 ph_out6 0 {20f*wire_scale*cap_scale}
cload7 ph_out7 0 {20f*wire_scale*cap_scale}

* DCO clock, a separate source
vdco dco_src 0 pulse(0 {vdd} {dco_delay} 20p 20p {0.5/dco_frequency-20p} {1/dco_frequency})
xbdco 0 vdd dco_src ck_dco BUFx2_ASAP7_75t_L

* Reference through two kit buffers; its period slides the edge across the phases.
* It runs at about 1 ns instead of 4 ns to save time, with its falling edge 650 ps
* after the rising one. The rise copy can take one and a half PG periods plus the
* tap chain to sample (about 600 ps at ss_hot), and the output flops take it on the
* falling edge, so the bench prints that margin as retime_margin_ps.
vref ref_src 0 pulse(0 {vdd} {ref_delay} 20p 20p {ref_high} {ref_period})
xbref1 0 vdd ref_src ref_mid BUFx2_ASAP7_75t_L
xbref2 0 vdd ref_mid ref BUFx2_ASAP7_75t_L

* Counter select from a kit buffer
vsel sel_src 0 {select*vdd}
xbsel 0 vdd sel_src sel_pg BUFx2_ASAP7_75t_L

* Window controls held as in PHASE and LOCKED
ven en_src 0 {vdd}
xben 0 vdd en_src count_en BUFx2_ASAP7_75t_L
vclear clear_src 0 0
xbclear 0 vdd clear_src clear BUFx2_ASAP7_75t_L

xtdc vdd 0 ref ph_tdc0 ph_tdc1 ph_tdc2 ph_tdc3 ph_tdc4 ph_tdc5 ph_tdc6 ph_tdc7
+ tdc0 tdc1 tdc2 tdc3 tdc4 tdc5 tdc6 tdc7 cicla_tdc
xcounter vdd 0 ck_dco ck_pg sel_pg ref cnt_a5 cnt_a4 cnt_a3 cnt_a2 cnt_a1 cnt_a0
+ cnt_b5 cnt_b4 cnt_b3 cnt_b2 cnt_b1 cnt_b0 count_en clear
+ cnt10 cnt9 cnt8 cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 ovf cicla_counter

* Nets between blocks and into the logic
cref ref 0 {5f*wire_scale*cap_scale}
cmid ref_mid 0 {1f*wire_scale*cap_scale}
cckpg ck_pg 0 {1f*wire_scale*cap_scale}
cckdco ck_dco 0 {1f*wire_scale*cap_scale}
csel sel_pg 0 {1f*wire_scale*cap_scale}
cph0 ph0 0 {1f*wire_scale*cap_scale}
cph1 ph1 0 {1f*wire_scale*cap_scale}
cph2 ph2 0 {1f*wire_scale*cap_scale}
cph3 ph3 0 {1f*wire_scale*cap_scale}
cph4 ph4 0 {1f*wire_scale*cap_scale}
cph5 ph5 0 {1f*wire_scale*cap_scale}
cph6 ph6 0 {1f*wire_scale*cap_scale}
cph7 ph7 0 {1f*wire_scale*cap_scale}
ctap0 ph_tdc0 0 {1f*wire_scale*cap_scale}
ctap1 ph_tdc1 0 {1f*wire_scale*cap_scale}
ctap2 ph_tdc2 0 {1f*wire_scale*cap_scale}
ctap3 ph_tdc3 0 {1f*wire_scale*cap_scale}
ctap4 ph_tdc4 0 {1f*wire_scale*cap_scale}
ctap5 ph_tdc5 0 {1f*wire_scale*cap_scale}
ctap6 ph_tdc6 0 {1f*wire_scale*cap_scale}
ctap7 ph_tdc7 0 {1f*wire_scale*cap_scale}
ctdc0 tdc0 0 {1f*wire_scale*cap_scale}
ctdc1 tdc1 0 {1f*wire_scale*cap_scale}
ctdc2 tdc2 0 {1f*wire_scale*cap_scale}
ctdc3 tdc3 0 {1f*wire_scale*cap_scale}
ctdc4 tdc4 0 {1f*wire_scale*cap_scale}
ctdc5 tdc5 0 {1f*wire_scale*cap_scale}
ctdc6 tdc6 0 {1f*wire_scale*cap_scale}
ctdc7 tdc7 0 {1f*wire_scale*cap_scale}
ca0 cnt_a0 0 {1f*wire_scale*cap_scale}
ca1 cnt_a1 0 {1f*wire_scale*cap_scale}
ca2 cnt_a2 0 {1f*wire_scale*cap_scale}
ca3 cnt_a3 0 {1f*wire_scale*cap_scale}
ca4 cnt_a4 0 {1f*wire_scale*cap_scale}
ca5 cnt_a5 0 {1f*wire_scale*cap_scale}
cb0 cnt_b0 0 {1f*wire_scale*cap_scale}
cb1 cnt_b1 0 {1f*wire_scale*cap_scale}
cb2 cnt_b2 0 {1f*wire_scale*cap_scale}
cb3 cnt_b3 0 {1f*wire_scale*cap_scale}
cb4 cnt_b4 0 {1f*wire_scale*cap_scale}
cb5 cnt_b5 0 {1f*wire_scale*cap_scale}
cen count_en 0 {1f*wire_scale*cap_scale}
cclear clear 0 {1f*wire_scale*cap_scale}
cc0 cnt0 0 {1f*wire_scale*cap_scale}
cc1 cnt1 0 {1f*wire_scale*cap_scale}
cc2 cnt2 0 {1f*wire_scale*cap_scale}
cc3 cnt3 0 {1f*wire_scale*cap_scale}
cc4 cnt4 0 {1f*wire_scale*cap_scale}
cc5 cnt5 0 {1f*wire_scale*cap_scale}
cc6 cnt6 0 {1f*wire_scale*cap_scale}
cc7 cnt7 0 {1f*wire_scale*cap_scale}
cc8 cnt8 0 {1f*wire_scale*cap_scale}
cc9 cnt9 0 {1f*wire_scale*cap_scale}
cc10 cnt10 0 {1f*wire_scale*cap_scale}
covf ovf 0 {1f*wire_scale*cap_scale}

.csparam stop_time={stop_time}
.csparam max_step={max_step}

* Loosen abstol because the kit buffers' milliohm resistors otherwise cost about
* 20 Newton iterations at every time point
.option klu abstol=1e-10

* Start the TDC's set-reset latches set and their sense nodes precharged, off the
* latches' metastable point
.ic v(tdc0)=0 v(xtdc.qb0)={vdd} v(xtdc.xsaff0.sn)={vdd} v(xtdc.xsaff0.sp)={vdd} v(xtdc.xsaff0.snb)=0 v(xtdc.xsaff0.spb)=0
.ic v(tdc1)=0 v(xtdc.qb1)={vdd} v(xtdc.xsaff1.sn)={vdd} v(xtdc.xsaff1.sp)={vdd} v(xtdc.xsaff1.snb)=0 v(xtdc.xsaff1.spb)=0
.ic v(tdc2)=0 v(xtdc.qb2)={vdd} v(xtdc.xsaff2.sn)={vdd} v(xtdc.xsaff2.sp)={vdd} v(xtdc.xsaff2.snb)=0 v(xtdc.xsaff2.spb)=0
.ic v(tdc3)=0 v(xtdc.qb3)={vdd} v(xtdc.xsaff3.sn)={vdd} v(xtdc.xsaff3.sp)={vdd} v(xtdc.xsaff3.snb)=0 v(xtdc.xsaff3.spb)=0
.ic v(tdc4)=0 v(xtdc.qb4)={vdd} v(xtdc.xsaff4.sn)={vdd} v(xtdc.xsaff4.sp)={vdd} v(xtdc.xsaff4.snb)=0 v(xtdc.xsaff4.spb)=0
.ic v(tdc5)=0 v(xtdc.qb5)={vdd} v(xtdc.xsaff5.sn)={vdd} v(xtdc.xsaff5.sp)={vdd} v(xtdc.xsaff5.snb)=0 v(xtdc.xsaff5.spb)=0
.ic v(tdc6)=0 v(xtdc.qb6)={vdd} v(xtdc.xsaff6.sn)={vdd} v(xtdc.xsaff6.sp)={vdd} v(xtdc.xsaff6.snb)=0 v(xtdc.xsaff6.spb)=0
.ic v(tdc7)=0 v(xtdc.qb7)={vdd} v(xtdc.xsaff7.sn)={vdd} v(xtdc.xsaff7.sp)={vdd} v(xtdc.xsaff7.snb)=0 v(xtdc.xsaff7.spb)=0

.control
set num_threads=1

* Start from zero with the supply on, because the dynamic nodes of the
* TSPC flops have no DC solution and the operating point diverges
tran 5p $&stop_time 0 $&max_step uic

* Keep the clock and reference edges at full resolution
set wr_singlescale
set wr_vecnames
wrdata edges.dat v(ref) v(ck_pg) v(ck_dco)

* Keep the ripple and the sampling clocks for the sampling margin
wrdata ripple.dat v(xcounter.clk) v(xcounter.bit0) v(xcounter.bit1) v(xcounter.bit2) v(xcounter.bit3) v(xcounter.bit4) v(xcounter.bit5) v(xcounter.carry0) v(xcounter.carry1) v(xcounter.carry2) v(xcounter.carry3) v(xcounter.carry4) v(xcounter.sample_a) v(xcounter.sample_a1) v(xcounter.sample_a2) v(xcounter.sample_a3) v(xcounter.sample_a4) v(xcounter.sample_a5) v(xcounter.sample_b) v(xcounter.sample_b1) v(xcounter.sample_b2) v(xcounter.sample_b3) v(xcounter.sample_b4) v(xcounter.sample_b5)

* Resample the logic levels on the 5 ps grid
linearize v(tdc0) v(tdc1) v(tdc2) v(tdc3) v(tdc4) v(tdc5) v(tdc6) v(tdc7) v(cnt_a5) v(cnt_a4) v(cnt_a3) v(cnt_a2) v(cnt_a1) v(cnt_a0) v(cnt_b5) v(cnt_b4) v(cnt_b3) v(cnt_b2) v(cnt_b1) v(cnt_b0)
wrdata levels.dat v(tdc0) v(tdc1) v(tdc2) v(tdc3) v(tdc4) v(tdc5) v(tdc6) v(tdc7) v(cnt_a5) v(cnt_a4) v(cnt_a3) v(cnt_a2) v(cnt_a1) v(cnt_a0) v(cnt_b5) v(cnt_b4) v(cnt_b3) v(cnt_b2) v(cnt_b1) v(cnt_b0)
echo "counter run done"
.endc
.end
