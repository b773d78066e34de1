* CICLA output buffer, behavioural

.subckt cicla_outbuf vdd vss in tap out

* delay the phase
Adelay %vd(in vss) %vd(late vss) outbuf_delay
.model outbuf_delay delay(delay={bhv_outbuf_delay} buffer_size=4096)

* copy it to both branches
Btap tap vss V = V(late,vss)
Bout out vss V = V(late,vss)

.ends cicla_outbuf
