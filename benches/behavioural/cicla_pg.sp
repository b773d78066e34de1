* CICLA phase generator, behavioural

* An Adler model of the injection-locked ring.  The free-running frequency follows
* the DCO's fitted curve through the same codes, detuned by bhv_pg_detune and moved
* by bhv_pg_ktrim per trim step.  The injection term pulls the phase toward the
* DCO's with a lock range of bhv_pg_lock (relative, one side), and ph0 sits
* bhv_pg_offset cycles behind inj_p at zero detuning.
.subckt cicla_pg vdd vss nbias band4 band3 band2 band1 band0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 trim4 trim3 trim2 trim1 trim0
+ inj_en inj_p inj_n ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ck_pg

* read the codes
Bband band vss V = (V(band4,vss) > 0.5*V(vdd,vss) ? 16 : 0) + (V(band3,vss) > 0.5*V(vdd,vss) ? 8 : 0)
+ + (V(band2,vss) > 0.5*V(vdd,vss) ? 4 : 0) + (V(band1,vss) > 0.5*V(vdd,vss) ? 2 : 0)
+ + (V(band0,vss) > 0.5*V(vdd,vss) ? 1 : 0)
Bfine fine vss V = (V(fine7,vss) > 0.5*V(vdd,vss) ? 128 : 0) + (V(fine6,vss) > 0.5*V(vdd,vss) ? 64 : 0)
+ + (V(fine5,vss) > 0.5*V(vdd,vss) ? 32 : 0) + (V(fine4,vss) > 0.5*V(vdd,vss) ? 16 : 0)
+ + (V(fine3,vss) > 0.5*V(vdd,vss) ? 8 : 0) + (V(fine2,vss) > 0.5*V(vdd,vss) ? 4 : 0)
+ + (V(fine1,vss) > 0.5*V(vdd,vss) ? 2 : 0) + (V(fine0,vss) > 0.5*V(vdd,vss) ? 1 : 0)
Btrim trim vss V = (V(trim4,vss) > 0.5*V(vdd,vss) ? 16 : 0) + (V(trim3,vss) > 0.5*V(vdd,vss) ? 8 : 0)
+ + (V(trim2,vss) > 0.5*V(vdd,vss) ? 4 : 0) + (V(trim1,vss) > 0.5*V(vdd,vss) ? 2 : 0)
+ + (V(trim0,vss) > 0.5*V(vdd,vss) ? 1 : 0)

* free-running frequency in GHz
Bfree free vss V = 1e-9*(bhv_dco_f0*(1 + bhv_dco_kband*(V(band,vss) - bhv_dco_band0))
+ + bhv_dco_kfine*(V(fine,vss) - bhv_dco_fine0) + bhv_dco_kfine2*(V(fine,vss) - bhv_dco_fine0)**2)
+ * (1 + bhv_pg_detune + bhv_pg_ktrim*(V(trim,vss) - bhv_pg_trim0))

* injection, normalised to the supply
Binj inj vss V = (V(inj_en,vss) > 0.5*V(vdd,vss) ? 1 : 0)*(V(inj_p,vss) - V(inj_n,vss))/V(vdd,vss)

* Adler phase equation, integrated in cycles
Bfreq freq vss V = V(free,vss)*(1 + bhv_pg_lock*pi/2*V(inj,vss)*cos(2*pi*(V(phase,vss) + bhv_pg_offset)))
Aphase %vd(freq vss) %vd(phase vss) pg_phase
.model pg_phase int(gain=1e9 out_lower_limit=-1e9 out_upper_limit=1e9 limit_range=1 out_ic={-bhv_pg_offset})

* shape the eight phases and the counter clock
Bph0 ph0 vss V = V(vdd,vss)*(0.5 + 0.5*tanh(bhv_edge*sin(2*pi*(V(phase,vss)))))
Bph1 ph1 vss V = V(vdd,vss)*(0.5 + 0.5*tanh(bhv_edge*sin(2*pi*(V(phase,vss) - 0.125))))
Bph2 ph2 vss V = V(vdd,vss)*(0.5 + 0.5*tanh(bhv_edge*sin(2*pi*(V(phase,vss) - 0.25))))
Bph3 ph3 vss V = V(vdd,vss)*(0.5 + 0.5*tanh(bhv_edge*sin(2*pi*(V(phase,vss) - 0.375))))
Bph4 ph4 vss V = V(vdd,vss)*(0.5 + 0.5*tanh(bhv_edge*sin(2*pi*(V(phase,vss) - 0.5))))
Bph5 ph5 vss V = V(vdd,vss)*(0.5 + 0.5*tanh(bhv_edge*sin(2*pi*(V(phase,vss) - 0.625))))
Bph6 ph6 vss V = V(vdd,vss)*(0.5 + 0.5*tanh(bhv_edge*sin(2*pi*(V(phase,vss) - 0.75))))
Bph7 ph7 vss V = V(vdd,vss)*(0.5 + 0.5*tanh(bhv_edge*sin(2*pi*(V(phase,vss) - 0.875))))
Bck ck_pg vss V = V(vdd,vss)*(0.5 + 0.5*tanh(bhv_edge*sin(2*pi*(V(phase,vss)
+ - bhv_pg_ck_delay*bhv_dco_f0))))

.ends cicla_pg
