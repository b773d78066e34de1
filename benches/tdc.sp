CICLA TDC bench
.include header.spice
.include params.spice
.include cells.spice
.include parents.spice

.param tref=257.8125p
.param tlow=70p
.param phase=250p

Vsup vdd 0 {vdd}

* eight phases at 4 GHz, ph k rising at 140 ps + k/8 of a period
Vs0 s0 0 pulse({vdd} 0 5p 20p 20p {phase/2-20p} {phase})
Vs1 s1 0 pulse({vdd} 0 36.25p 20p 20p {phase/2-20p} {phase})
Vs2 s2 0 pulse({vdd} 0 67.5p 20p 20p {phase/2-20p} {phase})
Vs3 s3 0 pulse({vdd} 0 98.75p 20p 20p {phase/2-20p} {phase})
Vs4 s4 0 pulse(0 {vdd} 5p 20p 20p {phase/2-20p} {phase})
Vs5 s5 0 pulse(0 {vdd} 36.25p 20p 20p {phase/2-20p} {phase})
Vs6 s6 0 pulse(0 {vdd} 67.5p 20p 20p {phase/2-20p} {phase})
Vs7 s7 0 pulse(0 {vdd} 98.75p 20p 20p {phase/2-20p} {phase})

* phase lines as the PG drives them
Xd0 0 vdd s0 ph0 BUFx2_ASAP7_75t_L
Xd1 0 vdd s1 ph1 BUFx2_ASAP7_75t_L
Xd2 0 vdd s2 ph2 BUFx2_ASAP7_75t_L
Xd3 0 vdd s3 ph3 BUFx2_ASAP7_75t_L
Xd4 0 vdd s4 ph4 BUFx2_ASAP7_75t_L
Xd5 0 vdd s5 ph5 BUFx2_ASAP7_75t_L
Xd6 0 vdd s6 ph6 BUFx2_ASAP7_75t_L
Xd7 0 vdd s7 ph7 BUFx2_ASAP7_75t_L
Cph0 ph0 0 {1f*wire_scale*cap_scale}
Cph1 ph1 0 {1f*wire_scale*cap_scale}
Cph2 ph2 0 {1f*wire_scale*cap_scale}
Cph3 ph3 0 {1f*wire_scale*cap_scale}
Cph4 ph4 0 {1f*wire_scale*cap_scale}
Cph5 ph5 0 {1f*wire_scale*cap_scale}
Cph6 ph6 0 {1f*wire_scale*cap_scale}
Cph7 ph7 0 {1f*wire_scale*cap_scale}

* output buffers with their sampler loads
Xb0 vdd 0 ph0 ph_tdc0 out0 cicla_outbuf
Xb1 vdd 0 ph1 ph_tdc1 out1 cicla_outbuf
Xb2 vdd 0 ph2 ph_tdc2 out2 cicla_outbuf
Xb3 vdd 0 ph3 ph_tdc3 out3 cicla_outbuf
Xb4 vdd 0 ph4 ph_tdc4 out4 cicla_outbuf
Xb5 vdd 0 ph5 ph_tdc5 out5 cicla_outbuf
Xb6 vdd 0 ph6 ph_tdc6 out6 cicla_outbuf
Xb7 vdd 0 ph7 ph_tdc7 out7 cicla_outbuf
Cout0 out0 0 {20f*wire_scale*cap_scale}
Cout1 out1 0 {20f*wire_scale*cap_scale}
Cout2 out2 0 {20f*wire_scale*cap_scale}
Cout3 out3 0 {20f*wire_scale*cap_scale}
Cout4 out4 0 {20f*wire_scale*cap_scale}
Cout5 out5 0 {20f*wire_scale*cap_scale}
Cout6 out6 0 {20f*wire_scale*cap_scale}
Cout7 out7 0 {20f*wire_scale*cap_scale}
Ctap0 ph_tdc0 0 {1f*wire_scale*cap_scale}
Ctap1 ph_tdc1 0 {1f*wire_scale*cap_scale}
Ctap2 ph_tdc2 0 {1f*wire_scale*cap_scale}
Ctap3 ph_tdc3 0 {1f*wire_scale*cap_scale}
Ctap4 ph_tdc4 0 {1f*wire_scale*cap_scale}
Ctap5 ph_tdc5 0 {1f*wire_scale*cap_scale}
Ctap6 ph_tdc6 0 {1f*wire_scale*cap_scale}
Ctap7 ph_tdc7 0 {1f*wire_scale*cap_scale}

* reference through a kit buffer, low at the start so that the flops precharge
Vrs rs 0 pulse(0 {vdd} 300p 20p 20p {tref-tlow-20p} {tref})
Xdref 0 vdd rs ref BUFx2_ASAP7_75t_L
Cref ref 0 {5f*wire_scale*cap_scale}

* TDC, each bit into a logic input
Xtdc vdd 0 ref ph_tdc0 ph_tdc1 ph_tdc2 ph_tdc3 ph_tdc4 ph_tdc5 ph_tdc6 ph_tdc7
+ tdc0 tdc1 tdc2 tdc3 tdc4 tdc5 tdc6 tdc7 cicla_tdc
Xl0 0 vdd tdc0 l0 INVx1_ASAP7_75t_L
Xl1 0 vdd tdc1 l1 INVx1_ASAP7_75t_L
Xl2 0 vdd tdc2 l2 INVx1_ASAP7_75t_L
Xl3 0 vdd tdc3 l3 INVx1_ASAP7_75t_L
Xl4 0 vdd tdc4 l4 INVx1_ASAP7_75t_L
Xl5 0 vdd tdc5 l5 INVx1_ASAP7_75t_L
Xl6 0 vdd tdc6 l6 INVx1_ASAP7_75t_L
Xl7 0 vdd tdc7 l7 INVx1_ASAP7_75t_L
Ct0 tdc0 0 {1f*wire_scale*cap_scale}
Ct1 tdc1 0 {1f*wire_scale*cap_scale}
Ct2 tdc2 0 {1f*wire_scale*cap_scale}
Ct3 tdc3 0 {1f*wire_scale*cap_scale}
Ct4 tdc4 0 {1f*wire_scale*cap_scale}
Ct5 tdc5 0 {1f*wire_scale*cap_scale}
Ct6 tdc6 0 {1f*wire_scale*cap_scale}
Ct7 tdc7 0 {1f*wire_scale*cap_scale}

* Start from set latches and skip the operating point. At the operating point each
* set-reset latch sits on its metastable point, and its escape can stall the transient.
* The sense nodes start precharged, so that the latches keep these states at power-up.
.ic v(tdc0)=0 v(xtdc.qb0)={vdd} v(xtdc.xsaff0.sn)={vdd} v(xtdc.xsaff0.sp)={vdd} v(xtdc.xsaff0.snb)=0 v(xtdc.xsaff0.spb)=0
.ic v(tdc1)=0 v(xtdc.qb1)={vdd} v(xtdc.xsaff1.sn)={vdd} v(xtdc.xsaff1.sp)={vdd} v(xtdc.xsaff1.snb)=0 v(xtdc.xsaff1.spb)=0
.ic v(tdc2)=0 v(xtdc.qb2)={vdd} v(xtdc.xsaff2.sn)={vdd} v(xtdc.xsaff2.sp)={vdd} v(xtdc.xsaff2.snb)=0 v(xtdc.xsaff2.spb)=0
.ic v(tdc3)=0 v(xtdc.qb3)={vdd} v(xtdc.xsaff3.sn)={vdd} v(xtdc.xsaff3.sp)={vdd} v(xtdc.xsaff3.snb)=0 v(xtdc.xsaff3.spb)=0
.ic v(tdc4)=0 v(xtdc.qb4)={vdd} v(xtdc.xsaff4.sn)={vdd} v(xtdc.xsaff4.sp)={vdd} v(xtdc.xsaff4.snb)=0 v(xtdc.xsaff4.spb)=0
.ic v(tdc5)=0 v(xtdc.qb5)={vdd} v(xtdc.xsaff5.sn)={vdd} v(xtdc.xsaff5.sp)={vdd} v(xtdc.xsaff5.snb)=0 v(xtdc.xsaff5.spb)=0
.ic v(tdc6)=0 v(xtdc.qb6)={vdd} v(xtdc.xsaff6.sn)={vdd} v(xtdc.xsaff6.sp)={vdd} v(xtdc.xsaff6.snb)=0 v(xtdc.xsaff6.spb)=0
.ic v(tdc7)=0 v(xtdc.qb7)={vdd} v(xtdc.xsaff7.sn)={vdd} v(xtdc.xsaff7.sp)={vdd} v(xtdc.xsaff7.snb)=0 v(xtdc.xsaff7.spb)=0

* The kit buffer cells need a looser current tolerance. At the default, a cell held
* low takes about twenty Newton iterations at every time point.
.options abstol=1e-10

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* Sweep the reference by 1/32 of a period each cycle. A reference cycle of one period
* and a little more saves time, and the hold run below covers the real 4 ns cycle.
* The reference stays high for 188 ps of each 258 ps, because a flop that meets a tie
* can take until the next phase edge to resolve.
tran 0.5p 8.7n 0 1p uic
wrdata tdc_sweep.dat v(rs) v(xtdc.clk) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
+ v(ph_tdc0) v(ph_tdc1) v(ph_tdc2) v(ph_tdc3) v(ph_tdc4) v(ph_tdc5) v(ph_tdc6) v(ph_tdc7)
+ v(tdc0) v(tdc1) v(tdc2) v(tdc3) v(tdc4) v(tdc5) v(tdc6) v(tdc7)
+ v(xtdc.xsaff0.sn) v(xtdc.xsaff1.sn) v(xtdc.xsaff2.sn) v(xtdc.xsaff3.sn)
+ v(xtdc.xsaff4.sn) v(xtdc.xsaff5.sn) v(xtdc.xsaff6.sn) v(xtdc.xsaff7.sn)
+ v(xtdc.xsaff0.sp) v(xtdc.xsaff1.sp) v(xtdc.xsaff2.sp) v(xtdc.xsaff3.sp)
+ v(xtdc.xsaff4.sp) v(xtdc.xsaff5.sp) v(xtdc.xsaff6.sp) v(xtdc.xsaff7.sp)

* hold through one 250 MHz reference cycle
alterparam tref=4n
alterparam tlow=2n
reset
tran 0.5p 4.5n 0 2p uic
wrdata tdc_hold.dat v(rs) v(xtdc.clk)
+ v(tdc0) v(tdc1) v(tdc2) v(tdc3) v(tdc4) v(tdc5) v(tdc6) v(tdc7)
.endc
.end
