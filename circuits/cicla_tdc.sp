* CICLA time-to-digital converter

.subckt cicla_tdc vdd vss ref ph_tdc0 ph_tdc1 ph_tdc2 ph_tdc3 ph_tdc4 ph_tdc5 ph_tdc6 ph_tdc7
+ tdc0 tdc1 tdc2 tdc3 tdc4 tdc5 tdc6 tdc7

* reference buffer, one clock net for all eight flops
Nrefn refb ref vss vss nmos_lvt l=20n nfin=4 $ fanout of four into the clock driver
Nrefp refb ref vdd vdd pmos_lvt l=20n nfin=4 $ fanout of four into the clock driver
Nclkn clk refb vss vss nmos_lvt l=20n nfin=16 $ fanout of four into eight flop clocks
Nclkp clk refb vdd vdd pmos_lvt l=20n nfin=16 $ fanout of four into eight flop clocks

* flops, k compares ph_tdc k with ph_tdc k+4
Xsaff0 vdd vss clk ph_tdc0 ph_tdc4 tdc0 qb0 cicla_saff
Xsaff1 vdd vss clk ph_tdc1 ph_tdc5 tdc1 qb1 cicla_saff
Xsaff2 vdd vss clk ph_tdc2 ph_tdc6 tdc2 qb2 cicla_saff
Xsaff3 vdd vss clk ph_tdc3 ph_tdc7 tdc3 qb3 cicla_saff
Xsaff4 vdd vss clk ph_tdc4 ph_tdc0 tdc4 qb4 cicla_saff
Xsaff5 vdd vss clk ph_tdc5 ph_tdc1 tdc5 qb5 cicla_saff
Xsaff6 vdd vss clk ph_tdc6 ph_tdc2 tdc6 qb6 cicla_saff
Xsaff7 vdd vss clk ph_tdc7 ph_tdc3 tdc7 qb7 cicla_saff

* wire loads, the clock net counted once per flop
Crefb refb vss {0.15f*wire_scale*cap_scale}
Cclk clk vss {1.2f*wire_scale*cap_scale}
Cqb0 qb0 vss {0.15f*wire_scale*cap_scale}
Cqb1 qb1 vss {0.15f*wire_scale*cap_scale}
Cqb2 qb2 vss {0.15f*wire_scale*cap_scale}
Cqb3 qb3 vss {0.15f*wire_scale*cap_scale}
Cqb4 qb4 vss {0.15f*wire_scale*cap_scale}
Cqb5 qb5 vss {0.15f*wire_scale*cap_scale}
Cqb6 qb6 vss {0.15f*wire_scale*cap_scale}
Cqb7 qb7 vss {0.15f*wire_scale*cap_scale}

.ends cicla_tdc
