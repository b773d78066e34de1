* CICLA sense-amplifier flop

.subckt cicla_saff vdd vss clk d db q qb

* tail and input pair
Ntail tail clk vss vss nmos_lvt l=20n nfin=4 $ twice one input device, so the tail never limits the pair
Nind x1 d tail vss nmos_lvt l=20n nfin=2 $ small gate load on the tap keeps kickback low
Nindb x2 db tail vss nmos_lvt l=20n nfin=2 $ matches Nind

* regenerative latch
Nlatn1 sn sp x1 vss nmos_lvt l=20n nfin=2 $ as wide as the pair, fast regeneration
Nlatn2 sp sn x2 vss nmos_lvt l=20n nfin=2 $ matches Nlatn1
Nlatp1 sn sp vdd vdd pmos_lvt l=20n nfin=1 $ minimum, restores the losing side
Nlatp2 sp sn vdd vdd pmos_lvt l=20n nfin=1 $ matches Nlatp1

* precharge while clk is low
Npre1 sn clk vdd vdd pmos_lvt l=20n nfin=1 $ minimum, precharges well within the reference's low half
Npre2 sp clk vdd vdd pmos_lvt l=20n nfin=1 $ matches Npre1
Npre3 x1 clk vdd vdd pmos_lvt l=20n nfin=1 $ clears the pair drains, no memory between cycles
Npre4 x2 clk vdd vdd pmos_lvt l=20n nfin=1 $ matches Npre3

* Buffer the latch outputs. Loaded directly, the set-reset latch puts a state-dependent
* capacitance on sn and sp, which gave 1.5 ps of hysteresis at the sampling point.
Nsnn snb sn vss vss nmos_lvt l=20n nfin=2 $ equal load on both sides, drives the latch gates
Nsnp snb sn vdd vdd pmos_lvt l=20n nfin=2 $ as Nsnn
Nspn spb sp vss vss nmos_lvt l=20n nfin=2 $ matches Nsnn
Nspp spb sp vdd vdd pmos_lvt l=20n nfin=2 $ matches Nsnp

* NOR set-reset latch holds the decision through precharge
Nqn1 q spb vss vss nmos_lvt l=20n nfin=2 $ half the stacked pull-up
Nqn2 q qb vss vss nmos_lvt l=20n nfin=2 $ as Nqn1
Nqp1 qm spb vdd vdd pmos_lvt l=20n nfin=4 $ stacked pair, q valid 50 ps after the edge at ss_hot
Nqp2 q qb qm vdd pmos_lvt l=20n nfin=4 $ stacked pair
Nbn1 qb snb vss vss nmos_lvt l=20n nfin=2 $ mirror of the q side
Nbn2 qb q vss vss nmos_lvt l=20n nfin=2 $ mirror of the q side
Nbp1 qbm snb vdd vdd pmos_lvt l=20n nfin=4 $ mirror of the q side
Nbp2 qb q qbm vdd pmos_lvt l=20n nfin=4 $ mirror of the q side

* wire loads
Ctail tail vss {0.15f*wire_scale*cap_scale}
Cx1 x1 vss {0.15f*wire_scale*cap_scale}
Cx2 x2 vss {0.15f*wire_scale*cap_scale}
Csn sn vss {0.15f*wire_scale*cap_scale}
Csp sp vss {0.15f*wire_scale*cap_scale}
Csnb snb vss {0.15f*wire_scale*cap_scale}
Cspb spb vss {0.15f*wire_scale*cap_scale}
Cqm qm vss {0.15f*wire_scale*cap_scale}
Cqbm qbm vss {0.15f*wire_scale*cap_scale}

.ends cicla_saff
