* CICLA bias, behavioural

.subckt cicla_bias vdd vss en pbias nbias
Bp pbias vss V = V(en,vss) > 0.5*V(vdd,vss) ? bhv_pbias : V(vdd,vss)
Bn nbias vss V = V(en,vss) > 0.5*V(vdd,vss) ? bhv_nbias : 0
.ends cicla_bias
