* CICLA phase output buffer

.subckt cicla_outbuf vdd vss in tap out

* input stage
Nin1n mid in vss vss nmos_lvt l=20n nfin=6 $ one of two repeats, fanout of four to the output stage
Nin2n mid in vss vss nmos_lvt l=20n nfin=6 $ repeat of Nin1n
Nin1p mid in vdd vdd pmos_lvt l=20n nfin=6 $ one of two repeats, fanout of four to the output stage
Nin2p mid in vdd vdd pmos_lvt l=20n nfin=6 $ repeat of Nin1p

* output stage into the sampler load
Nout1n out mid vss vss nmos_lvt l=20n nfin=9 $ one of four repeats, 13 ps fall at ss_hot into 20 fF
Nout2n out mid vss vss nmos_lvt l=20n nfin=9 $ repeat of Nout1n
Nout3n out mid vss vss nmos_lvt l=20n nfin=9 $ repeat of Nout1n
Nout4n out mid vss vss nmos_lvt l=20n nfin=9 $ repeat of Nout1n
Nout1p out mid vdd vdd pmos_lvt l=20n nfin=12 $ one of four repeats, 13 ps rise at ss_hot into 20 fF
Nout2p out mid vdd vdd pmos_lvt l=20n nfin=12 $ repeat of Nout1p
Nout3p out mid vdd vdd pmos_lvt l=20n nfin=12 $ repeat of Nout1p
Nout4p out mid vdd vdd pmos_lvt l=20n nfin=12 $ repeat of Nout1p

* tap stage for the TDC
Ntapn tap mid vss vss nmos_lvt l=20n nfin=3 $ drives two flop inputs and holds their kickback
Ntapp tap mid vdd vdd pmos_lvt l=20n nfin=3 $ drives two flop inputs and holds their kickback

* wire loads
Cmid mid vss {0.15f*wire_scale*cap_scale}

.ends cicla_outbuf
