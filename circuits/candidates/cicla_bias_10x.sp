* CICLA bias at ten times its current, candidate

.subckt cicla_bias vdd vss en pbias nbias

* Set the reference current
* Every device of the loop runs at ten times the current of the first design at the same
* density, so pbias and nbias keep their levels.  The extra current lowers the bias noise
* that reaches the DCO header and lets pbias trim the header's 10 pF gate filter at start.
Nref nbias nbias vss vss nmos_lvt l=60n nfin=20 $ reference diode, nbias for the PG trim mirror
Ndeg pbias nbias deg vss nmos_lvt l=60n nfin=80 $ 4x the reference, so deg sits near 75 mV
Nmirror nbias pbias vdd vdd pmos_lvt l=60n nfin=20 $ copies the pbias branch into the diode
Ndiode pbias pbias vdd vdd pmos_lvt l=60n nfin=20 $ pbias diode, the DCO header and start copy mirror it at l=60n
* 1 k keeps the pair near weak inversion, where the current is nearly flat over the corners
Rdeg deg vss {1k*res_scale}

* Turn off on en low
Nenp en_b en vdd vdd pmos_lvt l=20n nfin=1 $ logic inverter, no load to speak of
Nenn en_b en vss vss nmos_lvt l=20n nfin=1 $ logic inverter
Noffp pbias en vdd vdd pmos_lvt l=20n nfin=8 $ holds pbias at vdd when disabled, overrides the 70 uA diode
Noffn nbias en_b vss vss nmos_lvt l=20n nfin=8 $ holds nbias at vss when disabled

* Kick the loop out of its zero-current state
* st rises only while enabled with nbias low, and the kick then pulls pbias down until
* the loop carries current.  The pull-up is long and weak so that a running nbias wins.
Nstp1 stm en_b vdd vdd pmos_lvt l=100n nfin=1 $ weak pull-up, series with the nbias sense
Nstp2 st nbias stm vdd pmos_lvt l=100n nfin=1 $ weak pull-up gated by nbias
Nstn1 st nbias vss vss nmos_lvt l=20n nfin=4 $ strong sense, clears st once nbias passes about 0.25 V
Nstn2 st en_b vss vss nmos_lvt l=20n nfin=2 $ keeps st low while disabled
Nkick pbias st vss vss nmos_lvt l=20n nfin=8 $ start-up kick into the pbias diode, scaled with it

* Load the local wires
Cwdeg deg vss {0.15f*wire_scale*cap_scale}
Cwenb en_b vss {0.15f*wire_scale*cap_scale}
Cwstm stm vss {0.15f*wire_scale*cap_scale}
Cwst st vss {0.15f*wire_scale*cap_scale}

.ends cicla_bias
