* CICLA DCO fine points
.include header.spice
.include params.spice
.include cells.spice
.include parents.spice
.include fine.spice
.param band=0 fine=0
.csparam half={vdd/2}
.csparam step_cap={step_cap}

* Supply the blocks apart from the bench cells
Vdd vdd 0 {vdd}
Vdut vdut 0 {vdd}

* Drive the codes through kit buffers
Vband4 band4_in 0 {vdd*(floor(band/16)-2*floor(band/32))}
Vband3 band3_in 0 {vdd*(floor(band/8)-2*floor(band/16))}
Vband2 band2_in 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vband1 band1_in 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vband0 band0_in 0 {vdd*(band-2*floor(band/2))}
Vfine7 fine7_in 0 {vdd*(floor(fine/128)-2*floor(fine/256))}
Vfine6 fine6_in 0 {vdd*(floor(fine/64)-2*floor(fine/128))}
Vfine5 fine5_in 0 {vdd*(floor(fine/32)-2*floor(fine/64))}
Vfine4 fine4_in 0 {vdd*(floor(fine/16)-2*floor(fine/32))}
Vfine3 fine3_in 0 {vdd*(floor(fine/8)-2*floor(fine/16))}
Vfine2 fine2_in 0 {vdd*(floor(fine/4)-2*floor(fine/8))}
Vfine1 fine1_in 0 {vdd*(floor(fine/2)-2*floor(fine/4))}
Vfine0 fine0_in 0 {vdd*(floor(fine/1)-2*floor(fine/2))}
Xbuf_band4 0 vdd band4_in band4 BUFx2_ASAP7_75t_L
Xbuf_band3 0 vdd band3_in band3 BUFx2_ASAP7_75t_L
Xbuf_band2 0 vdd band2_in band2 BUFx2_ASAP7_75t_L
Xbuf_band1 0 vdd band1_in band1 BUFx2_ASAP7_75t_L
Xbuf_band0 0 vdd band0_in band0 BUFx2_ASAP7_75t_L
Xbuf_fine7 0 vdd fine7_in fine7 BUFx2_ASAP7_75t_L
Xbuf_fine6 0 vdd fine6_in fine6 BUFx2_ASAP7_75t_L
Xbuf_fine5 0 vdd fine5_in fine5 BUFx2_ASAP7_75t_L
Xbuf_fine4 0 vdd fine4_in fine4 BUFx2_ASAP7_75t_L
Xbuf_fine3 0 vdd fine3_in fine3 BUFx2_ASAP7_75t_L
Xbuf_fine2 0 vdd fine2_in fine2 BUFx2_ASAP7_75t_L
Xbuf_fine1 0 vdd fine1_in fine1 BUFx2_ASAP7_75t_L
Xbuf_fine0 0 vdd fine0_in fine0 BUFx2_ASAP7_75t_L
Xtie_en 0 vdd en TIEHIx1_ASAP7_75t_L

* Bias and oscillator
Xbias vdut 0 en pbias nbias cicla_bias
Xdco vdut 0 en pbias band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ inj_p inj_n ck_dco cicla_dco

* Load the outputs as the phase generator and the counter do
Xinj_p1 0 vdd inj_p inj_p1 INVx1_ASAP7_75t_L
Xinj_p2 0 vdd inj_p inj_p2 INVx1_ASAP7_75t_L
Xinj_n1 0 vdd inj_n inj_n1 INVx1_ASAP7_75t_L
Xinj_n2 0 vdd inj_n inj_n2 INVx1_ASAP7_75t_L
Xcount 0 vdd ck_dco ck_count INVx1_ASAP7_75t_L
* The trim mirror of the phase generator, gates only
Nmirror vdd nbias 0 0 nmos_lvt l=60n nfin=64 $ PG trim sink and its pbias copy, drawing from the bench supply

* Load the nets between blocks
Cw_pbias pbias 0 {1f*wire_scale*cap_scale}
Cw_nbias nbias 0 {1f*wire_scale*cap_scale}
Cw_inj_p inj_p 0 {1f*wire_scale*cap_scale}
Cw_inj_n inj_n 0 {1f*wire_scale*cap_scale}
Cw_ck_dco ck_dco 0 {1f*wire_scale*cap_scale}
Cw_en en 0 {1f*wire_scale*cap_scale}
Cw_band4 band4 0 {1f*wire_scale*cap_scale}
Cw_band3 band3 0 {1f*wire_scale*cap_scale}
Cw_band2 band2 0 {1f*wire_scale*cap_scale}
Cw_band1 band1 0 {1f*wire_scale*cap_scale}
Cw_band0 band0 0 {1f*wire_scale*cap_scale}
Cw_fine7 fine7 0 {1f*wire_scale*cap_scale}
Cw_fine6 fine6 0 {1f*wire_scale*cap_scale}
Cw_fine5 fine5 0 {1f*wire_scale*cap_scale}
Cw_fine4 fine4 0 {1f*wire_scale*cap_scale}
Cw_fine3 fine3 0 {1f*wire_scale*cap_scale}
Cw_fine2 fine2 0 {1f*wire_scale*cap_scale}
Cw_fine1 fine1 0 {1f*wire_scale*cap_scale}
Cw_fine0 fine0 0 {1f*wire_scale*cap_scale}
Cw_inj_p1 inj_p1 0 {0.15f*wire_scale*cap_scale}
Cw_inj_p2 inj_p2 0 {0.15f*wire_scale*cap_scale}
Cw_inj_n1 inj_n1 0 {0.15f*wire_scale*cap_scale}
Cw_inj_n2 inj_n2 0 {0.15f*wire_scale*cap_scale}
* The counter input's own next gate, which also keeps its edge within reach of a 5 ps step
Cw_ck_count ck_count 0 {1f*wire_scale*cap_scale}

* Start the ring in its differential mode
* The start values stay at least 0.1 V off the rails.  An off device held at zero drain
* voltage leaves an internal node of the kit model singular in the first operating point.
.ic v(xdco.p1)=0.1 v(xdco.n1)={vdd-0.2} v(inj_p)={vdd-0.2} v(inj_n)=0.1

* Set the solver tolerances
* At the default 1 pA current tolerance the kit devices need about 16 Newton iterations
* a time point, at 1 nA they need 3 and the frequency moves by less than 0.01 %.  The
* 1 Tohm shunts give the devices' internal nodes a path at zero bias, where the first
* operating point otherwise reports a singular matrix.
.options abstol=1e-9 rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Run the points that the sweep picked
* Each point is a band and fine code pair from fine.spice, run for about 12 periods
* of its expected frequency at 60 steps a period.  A step of a few codes then stands
* about 100 times above the interpolation error of the crossings.
let run = 0
foreach point 0 1 2 3
  if run = 0
    alterparam band = $&band_a
    alterparam fine = $&fine_a
    let period = period_a
  end
  if run = 1
    alterparam band = $&band_b
    alterparam fine = $&fine_b
    let period = period_b
  end
  if run = 2
    alterparam band = $&band_c
    alterparam fine = $&fine_c
    let period = period_c
  end
  if run = 3
    alterparam band = $&band_d
    alterparam fine = $&fine_d
    let period = period_d
  end
  reset
  let tstop = 150p + 12 * period
  let tmax = period / 60
  if tmax > step_cap
    let tmax = step_cap
  end
  tran 1p $&tstop 0 $&tmax
  wrdata point$&run v(ck_dco) i(vdut)
  echo point run $&run
  let run = run + 1
end
.endc
.end
