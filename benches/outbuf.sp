CICLA output buffer bench
.include header.spice
.include params.spice
.include cells.spice
.include parents.spice

* supplies, the buffer on its own for power
Vsup vdd 0 {vdd}
Vbuf vbuf 0 {vdd}

* 4 GHz phase through a kit buffer
Vph src 0 pulse(0 {vdd} 100p 20p 20p 105p 250p)
Xdrive 0 vdd src in BUFx2_ASAP7_75t_L
Cin in 0 {1f*wire_scale*cap_scale}

* buffer under test into the sampler load
Xdut vbuf 0 in tap out cicla_outbuf
Cout out 0 {20f*wire_scale*cap_scale}
Ctap tap 0 {1f*wire_scale*cap_scale}

* tap load, the two flop inputs it meets in the TDC, held in precharge
Xlow 0 vdd low TIELOx1_ASAP7_75t_L
Xload1 vdd 0 low tap low q1 qb1 cicla_saff
Xload2 vdd 0 low low tap q2 qb2 cicla_saff

* Start from set latches and skip the operating point. At the operating point each
* set-reset latch sits on its metastable point, and its escape can stall the transient.
.ic v(q1)=0 v(qb1)={vdd} v(xload1.sn)={vdd} v(xload1.sp)={vdd} v(xload1.snb)=0 v(xload1.spb)=0
.ic v(q2)=0 v(qb2)={vdd} v(xload2.sn)={vdd} v(xload2.sp)={vdd} v(xload2.snb)=0 v(xload2.spb)=0

* The kit buffer cells need a looser current tolerance. At the default, a cell held
* low takes about twenty Newton iterations at every time point.
.options abstol=1e-10

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 0.25p 1.6n 0 0.5p uic
wrdata outbuf.dat v(in) v(tap) v(out) i(vbuf)
.endc
.end
