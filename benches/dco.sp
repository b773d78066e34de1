* CICLA DCO band sweep
.include header.spice
.include params.spice
.include cells.spice
.include parents.spice

.param band=0 fine_all=0
.csparam half={vdd/2}
.csparam step_cap={step_cap}

* Supply the blocks apart from the bench cells
Vdd vdd 0 {vdd}
Vdut vdut 0 {vdd}

* Drive the codes through kit buffers
* The fine bits share one buffer, as the sweep sets all eight together.
Vband4 band4_in 0 {vdd*(floor(band/16)-2*floor(band/32))}
Vband3 band3_in 0 {vdd*(floor(band/8)-2*floor(band/16))}
Vband2 band2_in 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vband1 band1_in 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vband0 band0_in 0 {vdd*(band-2*floor(band/2))}
Vfine fine_in 0 {vdd*fine_all}
Xbuf_band4 0 vdd band4_in band4 BUFx2_ASAP7_75t_L
Xbuf_band3 0 vdd band3_in band3 BUFx2_ASAP7_75t_L
Xbuf_band2 0 vdd band2_in band2 BUFx2_ASAP7_75t_L
Xbuf_band1 0 vdd band1_in band1 BUFx2_ASAP7_75t_L
Xbuf_band0 0 vdd band0_in band0 BUFx2_ASAP7_75t_L
Xbuf_fine 0 vdd fine_in fine BUFx2_ASAP7_75t_L
Xtie_en 0 vdd en TIEHIx1_ASAP7_75t_L

* Bias and oscillator
Xbias vdut 0 en pbias nbias cicla_bias
Xdco vdut 0 en pbias band4 band3 band2 band1 band0 fine fine fine fine fine fine fine fine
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
Cw_fine fine 0 {8f*wire_scale*cap_scale}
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
set wr_singlescale
set wr_vecnames

* Sweep every band at both ends of the fine range
* Each run lasts seven periods of the last one plus a fifth, so the slow bands
* get as many periods as the fast ones.  The step is capped at 5 ps because longer
* steps stall the solver on the clock edges.
let period = 400p
let run = 0
foreach band_code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  foreach fine_code 0 1
    alterparam band = $band_code
    alterparam fine_all = $fine_code
    reset
    let guess = period * 1.2
    let tstop = 300p + 7 * guess
    let tmax = guess / 60
    if tmax > step_cap
      let tmax = step_cap
    end
    tran 1p $&tstop 0 $&tmax
    meas tran rise_a when v(ck_dco)=$&half rise=3
    meas tran rise_b when v(ck_dco)=$&half rise=7
    let period = (rise_b - rise_a) / 4
    wrdata run$&run v(ck_dco) i(vdut)
    echo sweep run $&run band $band_code fine $fine_code
    let run = run + 1
  end
end
.endc
.end
