* CICLA phase generator

.subckt cicla_pg vdd vss nbias band4 band3 band2 band1 band0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 trim4 trim3 trim2 trim1 trim0
+ inj_en inj_p inj_n ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ck_pg

* Copy pbias and starve the ring like the DCO
* The PG is the DCO's stage at 1/4 size with its capacitors at 3/16, which makes each stage
* 3/4 of a DCO stage. A local diode rebuilds pbias from nbias, so that the header runs at
* the DCO header's current density and the two rings drift alike over temperature.
* The bias copy, its diode and the header are 32 repeated instances each, because their
* threshold offsets move the whole ring. With four instances each the free-running frequency
* spread by 4.5 % sigma over mismatch seeds at tt.
Nbn0 pbp nbias vss vss nmos_lvt l=60n nfin=1 $ 1/32 of the copy, 16x the reference current in all
Nbn1 pbp nbias vss vss nmos_lvt l=60n nfin=1 $ 1/32 of the copy, 16x the reference current in all
Nbn2 pbp nbias vss vss nmos_lvt l=60n nfin=1 $ 1/32 of the copy, 16x the reference current in all
Nbn3 pbp nbias vss vss nmos_lvt l=60n nfin=1 $ 1/32 of the copy, 16x the reference current in all
Nbn4 pbp nbias vss vss nmos_lvt l=60n nfin=1 $ 1/32 of the copy, 16x the reference current in all
Nbn5 pbp nbias vss vss nmos_lvt l=60n nfin=1 $ 1/32 of the copy, 16x the reference current in all
Nbn6 pbp nbias vss vss nmos_lvt l=60n nfin=1 $ 1/32 of the copy, 16x the reference current in all
Nbn7 pbp nbias vss vss nmos_lvt l=60n nfin=1 $ 1/32 of the copy, 16x the reference current in all
Nbn8 pbp nbias vss vss nmos_lvt l=60n nfin=1 $ 1/32 of the copy, 16x the reference current in all
Nbn9 pbp nbias vss vss nmos_lvt l=60n nfin=1 $ 1/32 of the copy, 16x the reference current in all
Nbn10 pbp nbias vss vss nmos_lvt l=60n nfin=1 $ 1/32 of the copy, 16x the reference current in all
Nbn11 pbp nbias vss vss nmos_lvt l=60n nfin=1 $ 1/32 of the copy, 16x the reference current in all
Nbn12 pbp nbias vss vss nmos_lvt l=60n nfin=1 $ 1/32 of the copy, 16x the reference current in all
Nbn13 pbp nbias vss vss nmos_lvt l=60n nfin=1 $ 1/32 of the copy, 16x the reference current in all
Nbn14 pbp nbias vss vss nmos_lvt l=60n nfin=1 $ 1/32 of the copy, 16x the reference current in all
Nbn15 pbp nbias vss vss nmos_lvt l=60n nfin=1 $ 1/32 of the copy, 16x the reference current in all
Nbn16 pbp nbias vss vss nmos_lvt l=60n nfin=1 $ 1/32 of the copy, 16x the reference current in all
Nbn17 pbp nbias vss vss nmos_lvt l=60n nfin=1 $ 1/32 of the copy, 16x the reference current in all
Nbn18 pbp nbias vss vss nmos_lvt l=60n nfin=1 $ 1/32 of the copy, 16x the reference current in all
Nbn19 pbp nbias vss vss nmos_lvt l=60n nfin=1 $ 1/32 of the copy, 16x the reference current in all
Nbn20 pbp nbias vss vss nmos_lvt l=60n nfin=1 $ 1/32 of the copy, 16x the reference current in all
Nbn21 pbp nbias vss vss nmos_lvt l=60n nfin=1 $ 1/32 of the copy, 16x the reference current in all
Nbn22 pbp nbias vss vss nmos_lvt l=60n nfin=1 $ 1/32 of the copy, 16x the reference current in all
Nbn23 pbp nbias vss vss nmos_lvt l=60n nfin=1 $ 1/32 of the copy, 16x the reference current in all
Nbn24 pbp nbias vss vss nmos_lvt l=60n nfin=1 $ 1/32 of the copy, 16x the reference current in all
Nbn25 pbp nbias vss vss nmos_lvt l=60n nfin=1 $ 1/32 of the copy, 16x the reference current in all
Nbn26 pbp nbias vss vss nmos_lvt l=60n nfin=1 $ 1/32 of the copy, 16x the reference current in all
Nbn27 pbp nbias vss vss nmos_lvt l=60n nfin=1 $ 1/32 of the copy, 16x the reference current in all
Nbn28 pbp nbias vss vss nmos_lvt l=60n nfin=1 $ 1/32 of the copy, 16x the reference current in all
Nbn29 pbp nbias vss vss nmos_lvt l=60n nfin=1 $ 1/32 of the copy, 16x the reference current in all
Nbn30 pbp nbias vss vss nmos_lvt l=60n nfin=1 $ 1/32 of the copy, 16x the reference current in all
Nbn31 pbp nbias vss vss nmos_lvt l=60n nfin=1 $ 1/32 of the copy, 16x the reference current in all
Nbp0 pbp pbp vdd vdd pmos_lvt l=60n nfin=1 $ 1/32 of the diode, at the bias diode's current density
Nbp1 pbp pbp vdd vdd pmos_lvt l=60n nfin=1 $ 1/32 of the diode, at the bias diode's current density
Nbp2 pbp pbp vdd vdd pmos_lvt l=60n nfin=1 $ 1/32 of the diode, at the bias diode's current density
Nbp3 pbp pbp vdd vdd pmos_lvt l=60n nfin=1 $ 1/32 of the diode, at the bias diode's current density
Nbp4 pbp pbp vdd vdd pmos_lvt l=60n nfin=1 $ 1/32 of the diode, at the bias diode's current density
Nbp5 pbp pbp vdd vdd pmos_lvt l=60n nfin=1 $ 1/32 of the diode, at the bias diode's current density
Nbp6 pbp pbp vdd vdd pmos_lvt l=60n nfin=1 $ 1/32 of the diode, at the bias diode's current density
Nbp7 pbp pbp vdd vdd pmos_lvt l=60n nfin=1 $ 1/32 of the diode, at the bias diode's current density
Nbp8 pbp pbp vdd vdd pmos_lvt l=60n nfin=1 $ 1/32 of the diode, at the bias diode's current density
Nbp9 pbp pbp vdd vdd pmos_lvt l=60n nfin=1 $ 1/32 of the diode, at the bias diode's current density
Nbp10 pbp pbp vdd vdd pmos_lvt l=60n nfin=1 $ 1/32 of the diode, at the bias diode's current density
Nbp11 pbp pbp vdd vdd pmos_lvt l=60n nfin=1 $ 1/32 of the diode, at the bias diode's current density
Nbp12 pbp pbp vdd vdd pmos_lvt l=60n nfin=1 $ 1/32 of the diode, at the bias diode's current density
Nbp13 pbp pbp vdd vdd pmos_lvt l=60n nfin=1 $ 1/32 of the diode, at the bias diode's current density
Nbp14 pbp pbp vdd vdd pmos_lvt l=60n nfin=1 $ 1/32 of the diode, at the bias diode's current density
Nbp15 pbp pbp vdd vdd pmos_lvt l=60n nfin=1 $ 1/32 of the diode, at the bias diode's current density
Nbp16 pbp pbp vdd vdd pmos_lvt l=60n nfin=1 $ 1/32 of the diode, at the bias diode's current density
Nbp17 pbp pbp vdd vdd pmos_lvt l=60n nfin=1 $ 1/32 of the diode, at the bias diode's current density
Nbp18 pbp pbp vdd vdd pmos_lvt l=60n nfin=1 $ 1/32 of the diode, at the bias diode's current density
Nbp19 pbp pbp vdd vdd pmos_lvt l=60n nfin=1 $ 1/32 of the diode, at the bias diode's current density
Nbp20 pbp pbp vdd vdd pmos_lvt l=60n nfin=1 $ 1/32 of the diode, at the bias diode's current density
Nbp21 pbp pbp vdd vdd pmos_lvt l=60n nfin=1 $ 1/32 of the diode, at the bias diode's current density
Nbp22 pbp pbp vdd vdd pmos_lvt l=60n nfin=1 $ 1/32 of the diode, at the bias diode's current density
Nbp23 pbp pbp vdd vdd pmos_lvt l=60n nfin=1 $ 1/32 of the diode, at the bias diode's current density
Nbp24 pbp pbp vdd vdd pmos_lvt l=60n nfin=1 $ 1/32 of the diode, at the bias diode's current density
Nbp25 pbp pbp vdd vdd pmos_lvt l=60n nfin=1 $ 1/32 of the diode, at the bias diode's current density
Nbp26 pbp pbp vdd vdd pmos_lvt l=60n nfin=1 $ 1/32 of the diode, at the bias diode's current density
Nbp27 pbp pbp vdd vdd pmos_lvt l=60n nfin=1 $ 1/32 of the diode, at the bias diode's current density
Nbp28 pbp pbp vdd vdd pmos_lvt l=60n nfin=1 $ 1/32 of the diode, at the bias diode's current density
Nbp29 pbp pbp vdd vdd pmos_lvt l=60n nfin=1 $ 1/32 of the diode, at the bias diode's current density
Nbp30 pbp pbp vdd vdd pmos_lvt l=60n nfin=1 $ 1/32 of the diode, at the bias diode's current density
Nbp31 pbp pbp vdd vdd pmos_lvt l=60n nfin=1 $ 1/32 of the diode, at the bias diode's current density
Nhead0 vring pbp vdd vdd pmos_lvt l=60n nfin=9 $ 1/32 of the header, 292 fins in all
Nhead1 vring pbp vdd vdd pmos_lvt l=60n nfin=9 $ 1/32 of the header, 292 fins in all
Nhead2 vring pbp vdd vdd pmos_lvt l=60n nfin=9 $ 1/32 of the header, 292 fins in all
Nhead3 vring pbp vdd vdd pmos_lvt l=60n nfin=9 $ 1/32 of the header, 292 fins in all
Nhead4 vring pbp vdd vdd pmos_lvt l=60n nfin=9 $ 1/32 of the header, 292 fins in all
Nhead5 vring pbp vdd vdd pmos_lvt l=60n nfin=9 $ 1/32 of the header, 292 fins in all
Nhead6 vring pbp vdd vdd pmos_lvt l=60n nfin=9 $ 1/32 of the header, 292 fins in all
Nhead7 vring pbp vdd vdd pmos_lvt l=60n nfin=9 $ 1/32 of the header, 292 fins in all
Nhead8 vring pbp vdd vdd pmos_lvt l=60n nfin=9 $ 1/32 of the header, 292 fins in all
Nhead9 vring pbp vdd vdd pmos_lvt l=60n nfin=9 $ 1/32 of the header, 292 fins in all
Nhead10 vring pbp vdd vdd pmos_lvt l=60n nfin=9 $ 1/32 of the header, 292 fins in all
Nhead11 vring pbp vdd vdd pmos_lvt l=60n nfin=9 $ 1/32 of the header, 292 fins in all
Nhead12 vring pbp vdd vdd pmos_lvt l=60n nfin=9 $ 1/32 of the header, 292 fins in all
Nhead13 vring pbp vdd vdd pmos_lvt l=60n nfin=9 $ 1/32 of the header, 292 fins in all
Nhead14 vring pbp vdd vdd pmos_lvt l=60n nfin=9 $ 1/32 of the header, 292 fins in all
Nhead15 vring pbp vdd vdd pmos_lvt l=60n nfin=9 $ 1/32 of the header, 292 fins in all
Nhead16 vring pbp vdd vdd pmos_lvt l=60n nfin=9 $ 1/32 of the header, 292 fins in all
Nhead17 vring pbp vdd vdd pmos_lvt l=60n nfin=9 $ 1/32 of the header, 292 fins in all
Nhead18 vring pbp vdd vdd pmos_lvt l=60n nfin=9 $ 1/32 of the header, 292 fins in all
Nhead19 vring pbp vdd vdd pmos_lvt l=60n nfin=9 $ 1/32 of the header, 292 fins in all
Nhead20 vring pbp vdd vdd pmos_lvt l=60n nfin=9 $ 1/32 of the header, 292 fins in all
Nhead21 vring pbp vdd vdd pmos_lvt l=60n nfin=9 $ 1/32 of the header, 292 fins in all
Nhead22 vring pbp vdd vdd pmos_lvt l=60n nfin=9 $ 1/32 of the header, 292 fins in all
Nhead23 vring pbp vdd vdd pmos_lvt l=60n nfin=9 $ 1/32 of the header, 292 fins in all
Nhead24 vring pbp vdd vdd pmos_lvt l=60n nfin=9 $ 1/32 of the header, 292 fins in all
Nhead25 vring pbp vdd vdd pmos_lvt l=60n nfin=9 $ 1/32 of the header, 292 fins in all
Nhead26 vring pbp vdd vdd pmos_lvt l=60n nfin=9 $ 1/32 of the header, 292 fins in all
Nhead27 vring pbp vdd vdd pmos_lvt l=60n nfin=9 $ 1/32 of the header, 292 fins in all
Nhead28 vring pbp vdd vdd pmos_lvt l=60n nfin=10 $ 1/32 of the header, 292 fins in all
Nhead29 vring pbp vdd vdd pmos_lvt l=60n nfin=10 $ 1/32 of the header, 292 fins in all
Nhead30 vring pbp vdd vdd pmos_lvt l=60n nfin=10 $ 1/32 of the header, 292 fins in all
Nhead31 vring pbp vdd vdd pmos_lvt l=60n nfin=10 $ 1/32 of the header, 292 fins in all
Cvring vring vss {1334f*cap_scale}
Cpbp pbp vdd {40f*cap_scale}

* Trim by a current sink on the ring supply
* A set bit switches its unit off, so a higher code leaves more current to the ring and
* runs faster. Trimming the header current instead saturates, because the header leaves
* saturation before the ring runs fast enough.
* Every 4-fin sink unit is its own instance, which keeps the code monotone and averages the
* sink's offset.
* Centre mid trim on the DCO over N and corners with three quarters of a unit
Nskf0 vring nbias vss vss nmos_lvt l=60n nfin=1 $ a quarter of a trim unit
Nskf1 vring nbias vss vss nmos_lvt l=60n nfin=1 $ a quarter of a trim unit
Nskf2 vring nbias vss vss nmos_lvt l=60n nfin=1 $ a quarter of a trim unit
Nsw0 vring trim0 sk0 vdd pmos_lvt l=20n nfin=2 $ switch, half the sink's fins keeps its drop small
Nsk0_0 sk0 nbias vss vss nmos_lvt l=60n nfin=4 $ one unit, about 0.9 % a code
Nsw1 vring trim1 sk1 vdd pmos_lvt l=20n nfin=4 $ switch, half the sink's fins keeps its drop small
Nsk1_0 sk1 nbias vss vss nmos_lvt l=60n nfin=4 $ one unit, about 0.9 % a code
Nsk1_1 sk1 nbias vss vss nmos_lvt l=60n nfin=4 $ one unit, about 0.9 % a code
Nsw2 vring trim2 sk2 vdd pmos_lvt l=20n nfin=8 $ switch, half the sink's fins keeps its drop small
Nsk2_0 sk2 nbias vss vss nmos_lvt l=60n nfin=4 $ one unit, about 0.9 % a code
Nsk2_1 sk2 nbias vss vss nmos_lvt l=60n nfin=4 $ one unit, about 0.9 % a code
Nsk2_2 sk2 nbias vss vss nmos_lvt l=60n nfin=4 $ one unit, about 0.9 % a code
Nsk2_3 sk2 nbias vss vss nmos_lvt l=60n nfin=4 $ one unit, about 0.9 % a code
Nsw3 vring trim3 sk3 vdd pmos_lvt l=20n nfin=16 $ switch, half the sink's fins keeps its drop small
Nsk3_0 sk3 nbias vss vss nmos_lvt l=60n nfin=4 $ one unit, about 0.9 % a code
Nsk3_1 sk3 nbias vss vss nmos_lvt l=60n nfin=4 $ one unit, about 0.9 % a code
Nsk3_2 sk3 nbias vss vss nmos_lvt l=60n nfin=4 $ one unit, about 0.9 % a code
Nsk3_3 sk3 nbias vss vss nmos_lvt l=60n nfin=4 $ one unit, about 0.9 % a code
Nsk3_4 sk3 nbias vss vss nmos_lvt l=60n nfin=4 $ one unit, about 0.9 % a code
Nsk3_5 sk3 nbias vss vss nmos_lvt l=60n nfin=4 $ one unit, about 0.9 % a code
Nsk3_6 sk3 nbias vss vss nmos_lvt l=60n nfin=4 $ one unit, about 0.9 % a code
Nsk3_7 sk3 nbias vss vss nmos_lvt l=60n nfin=4 $ one unit, about 0.9 % a code
Nsw4 vring trim4 sk4 vdd pmos_lvt l=20n nfin=32 $ switch, half the sink's fins keeps its drop small
Nsk4_0 sk4 nbias vss vss nmos_lvt l=60n nfin=4 $ one unit, about 0.9 % a code
Nsk4_1 sk4 nbias vss vss nmos_lvt l=60n nfin=4 $ one unit, about 0.9 % a code
Nsk4_2 sk4 nbias vss vss nmos_lvt l=60n nfin=4 $ one unit, about 0.9 % a code
Nsk4_3 sk4 nbias vss vss nmos_lvt l=60n nfin=4 $ one unit, about 0.9 % a code
Nsk4_4 sk4 nbias vss vss nmos_lvt l=60n nfin=4 $ one unit, about 0.9 % a code
Nsk4_5 sk4 nbias vss vss nmos_lvt l=60n nfin=4 $ one unit, about 0.9 % a code
Nsk4_6 sk4 nbias vss vss nmos_lvt l=60n nfin=4 $ one unit, about 0.9 % a code
Nsk4_7 sk4 nbias vss vss nmos_lvt l=60n nfin=4 $ one unit, about 0.9 % a code
Nsk4_8 sk4 nbias vss vss nmos_lvt l=60n nfin=4 $ one unit, about 0.9 % a code
Nsk4_9 sk4 nbias vss vss nmos_lvt l=60n nfin=4 $ one unit, about 0.9 % a code
Nsk4_10 sk4 nbias vss vss nmos_lvt l=60n nfin=4 $ one unit, about 0.9 % a code
Nsk4_11 sk4 nbias vss vss nmos_lvt l=60n nfin=4 $ one unit, about 0.9 % a code
Nsk4_12 sk4 nbias vss vss nmos_lvt l=60n nfin=4 $ one unit, about 0.9 % a code
Nsk4_13 sk4 nbias vss vss nmos_lvt l=60n nfin=4 $ one unit, about 0.9 % a code
Nsk4_14 sk4 nbias vss vss nmos_lvt l=60n nfin=4 $ one unit, about 0.9 % a code
Nsk4_15 sk4 nbias vss vss nmos_lvt l=60n nfin=4 $ one unit, about 0.9 % a code

* Ring
* Each stage drives ph(a) and ph(a+4) from ph(a+3) and ph(a+7), with a = 0, 5, 2 and 7 in
* turn, so that ph(k) rises k/8 of a period after ph0.
Nm0n ph0 ph3 vss vss nmos_lvt l=40n nfin=32 $ DCO main inverter at 1/4, 2x length for flicker
Nm0p ph0 ph3 vring vdd pmos_lvt l=40n nfin=32 $ DCO main inverter at 1/4
Nm4n ph4 ph7 vss vss nmos_lvt l=40n nfin=32 $ DCO main inverter at 1/4
Nm4p ph4 ph7 vring vdd pmos_lvt l=40n nfin=32 $ DCO main inverter at 1/4
Nx0n ph0 ph4 vss vss nmos_lvt l=40n nfin=16 $ DCO latch at 1/4, half the main inverter
Nx0p ph0 ph4 vring vdd pmos_lvt l=40n nfin=16 $ DCO latch at 1/4
Nx4n ph4 ph0 vss vss nmos_lvt l=40n nfin=16 $ DCO latch at 1/4
Nx4p ph4 ph0 vring vdd pmos_lvt l=40n nfin=16 $ DCO latch at 1/4
Nm5n ph5 ph0 vss vss nmos_lvt l=40n nfin=32 $ DCO main inverter at 1/4, 2x length for flicker
Nm5p ph5 ph0 vring vdd pmos_lvt l=40n nfin=32 $ DCO main inverter at 1/4
Nm1n ph1 ph4 vss vss nmos_lvt l=40n nfin=32 $ DCO main inverter at 1/4
Nm1p ph1 ph4 vring vdd pmos_lvt l=40n nfin=32 $ DCO main inverter at 1/4
Nx5n ph5 ph1 vss vss nmos_lvt l=40n nfin=16 $ DCO latch at 1/4, half the main inverter
Nx5p ph5 ph1 vring vdd pmos_lvt l=40n nfin=16 $ DCO latch at 1/4
Nx1n ph1 ph5 vss vss nmos_lvt l=40n nfin=16 $ DCO latch at 1/4
Nx1p ph1 ph5 vring vdd pmos_lvt l=40n nfin=16 $ DCO latch at 1/4
Nm2n ph2 ph5 vss vss nmos_lvt l=40n nfin=32 $ DCO main inverter at 1/4, 2x length for flicker
Nm2p ph2 ph5 vring vdd pmos_lvt l=40n nfin=32 $ DCO main inverter at 1/4
Nm6n ph6 ph1 vss vss nmos_lvt l=40n nfin=32 $ DCO main inverter at 1/4
Nm6p ph6 ph1 vring vdd pmos_lvt l=40n nfin=32 $ DCO main inverter at 1/4
Nx2n ph2 ph6 vss vss nmos_lvt l=40n nfin=16 $ DCO latch at 1/4, half the main inverter
Nx2p ph2 ph6 vring vdd pmos_lvt l=40n nfin=16 $ DCO latch at 1/4
Nx6n ph6 ph2 vss vss nmos_lvt l=40n nfin=16 $ DCO latch at 1/4
Nx6p ph6 ph2 vring vdd pmos_lvt l=40n nfin=16 $ DCO latch at 1/4
Nm7n ph7 ph2 vss vss nmos_lvt l=40n nfin=32 $ DCO main inverter at 1/4, 2x length for flicker
Nm7p ph7 ph2 vring vdd pmos_lvt l=40n nfin=32 $ DCO main inverter at 1/4
Nm3n ph3 ph6 vss vss nmos_lvt l=40n nfin=32 $ DCO main inverter at 1/4
Nm3p ph3 ph6 vring vdd pmos_lvt l=40n nfin=32 $ DCO main inverter at 1/4
Nx7n ph7 ph3 vss vss nmos_lvt l=40n nfin=16 $ DCO latch at 1/4, half the main inverter
Nx7p ph7 ph3 vring vdd pmos_lvt l=40n nfin=16 $ DCO latch at 1/4
Nx3n ph3 ph7 vss vss nmos_lvt l=40n nfin=16 $ DCO latch at 1/4
Nx3p ph3 ph7 vring vdd pmos_lvt l=40n nfin=16 $ DCO latch at 1/4

* Inject into stage 0
* The enable devices sit at the output side, so that with injection off the DCO's swing
* reaches the ring only through their off capacitance.
Nenp inj_en_b inj_en vdd vdd pmos_lvt l=20n nfin=1 $ drives two enable gates
Nenn inj_en_b inj_en vss vss nmos_lvt l=20n nfin=1 $ drives two enable gates
Nip0 ip0 inj_n vring vdd pmos_lvt l=40n nfin=16 $ half the main inverter, lock range over 4 %
Nipe0 ph0 inj_en_b ip0 vdd pmos_lvt l=20n nfin=32 $ twice the injector, drops little
Nine0 ph0 inj_en in0 vss nmos_lvt l=20n nfin=32 $ twice the injector, drops little
Nin0 in0 inj_n vss vss nmos_lvt l=40n nfin=16 $ half the main inverter, lock range over 4 %
Nip4 ip4 inj_p vring vdd pmos_lvt l=40n nfin=16 $ half the main inverter, lock range over 4 %
Nipe4 ph4 inj_en_b ip4 vdd pmos_lvt l=20n nfin=32 $ twice the injector, drops little
Nine4 ph4 inj_en in4 vss nmos_lvt l=20n nfin=32 $ twice the injector, drops little
Nin4 in4 inj_p vss vss nmos_lvt l=40n nfin=16 $ half the main inverter, lock range over 4 %

* Buffer the counter clock from ph0
* The first inverter runs from vring, the swing of ph0, because from vdd it would idle
* half on.
Nck1n ckb ph0 vss vss nmos_lvt l=20n nfin=2 $ small, loads ph0 by under 1 %
Nck1p ckb ph0 vring vdd pmos_lvt l=20n nfin=2 $ small, loads ph0 by under 1 %
Nck2n ck_pg ckb vss vss nmos_lvt l=20n nfin=4 $ full swing into the counter's clock input and 1 fF
Nck2p ck_pg ckb vdd vdd pmos_lvt l=20n nfin=4 $ full swing into the counter's clock input and 1 fF

* Replica band bank on every node
* The DCO's band bank at 3/16, with the same switch time constant and off-state ratio.
Cb0_0 ph0 xb0_0 {2.462f*cap_scale}
Nb0_0 xb0_0 band0 vss vss nmos_lvt l=20n nfin=16 $ 16 fins per 2.46 fF, as in the DCO
Cb1_0 ph0 xb1_0 {4.924f*cap_scale}
Nb1_0 xb1_0 band1 vss vss nmos_lvt l=20n nfin=32 $ 16 fins per 2.46 fF, as in the DCO
Cb2_0 ph0 xb2_0 {9.847f*cap_scale}
Nb2_0 xb2_0 band2 vss vss nmos_lvt l=20n nfin=64 $ 16 fins per 2.46 fF, as in the DCO
Cb3_0 ph0 xb3_0 {19.69f*cap_scale}
Nb3_0 xb3_0 band3 vss vss nmos_lvt l=20n nfin=128 $ 16 fins per 2.46 fF, as in the DCO
Cb4_0 ph0 xb4_0 {39.39f*cap_scale}
Nb4_0 xb4_0 band4 vss vss nmos_lvt l=20n nfin=256 $ 16 fins per 2.46 fF, as in the DCO
Cb0_1 ph1 xb0_1 {2.462f*cap_scale}
Nb0_1 xb0_1 band0 vss vss nmos_lvt l=20n nfin=16 $ 16 fins per 2.46 fF, as in the DCO
Cb1_1 ph1 xb1_1 {4.924f*cap_scale}
Nb1_1 xb1_1 band1 vss vss nmos_lvt l=20n nfin=32 $ 16 fins per 2.46 fF, as in the DCO
Cb2_1 ph1 xb2_1 {9.847f*cap_scale}
Nb2_1 xb2_1 band2 vss vss nmos_lvt l=20n nfin=64 $ 16 fins per 2.46 fF, as in the DCO
Cb3_1 ph1 xb3_1 {19.69f*cap_scale}
Nb3_1 xb3_1 band3 vss vss nmos_lvt l=20n nfin=128 $ 16 fins per 2.46 fF, as in the DCO
Cb4_1 ph1 xb4_1 {39.39f*cap_scale}
Nb4_1 xb4_1 band4 vss vss nmos_lvt l=20n nfin=256 $ 16 fins per 2.46 fF, as in the DCO
Cb0_2 ph2 xb0_2 {2.462f*cap_scale}
Nb0_2 xb0_2 band0 vss vss nmos_lvt l=20n nfin=16 $ 16 fins per 2.46 fF, as in the DCO
Cb1_2 ph2 xb1_2 {4.924f*cap_scale}
Nb1_2 xb1_2 band1 vss vss nmos_lvt l=20n nfin=32 $ 16 fins per 2.46 fF, as in the DCO
Cb2_2 ph2 xb2_2 {9.847f*cap_scale}
Nb2_2 xb2_2 band2 vss vss nmos_lvt l=20n nfin=64 $ 16 fins per 2.46 fF, as in the DCO
Cb3_2 ph2 xb3_2 {19.69f*cap_scale}
Nb3_2 xb3_2 band3 vss vss nmos_lvt l=20n nfin=128 $ 16 fins per 2.46 fF, as in the DCO
Cb4_2 ph2 xb4_2 {39.39f*cap_scale}
Nb4_2 xb4_2 band4 vss vss nmos_lvt l=20n nfin=256 $ 16 fins per 2.46 fF, as in the DCO
Cb0_3 ph3 xb0_3 {2.462f*cap_scale}
Nb0_3 xb0_3 band0 vss vss nmos_lvt l=20n nfin=16 $ 16 fins per 2.46 fF, as in the DCO
Cb1_3 ph3 xb1_3 {4.924f*cap_scale}
Nb1_3 xb1_3 band1 vss vss nmos_lvt l=20n nfin=32 $ 16 fins per 2.46 fF, as in the DCO
Cb2_3 ph3 xb2_3 {9.847f*cap_scale}
Nb2_3 xb2_3 band2 vss vss nmos_lvt l=20n nfin=64 $ 16 fins per 2.46 fF, as in the DCO
Cb3_3 ph3 xb3_3 {19.69f*cap_scale}
Nb3_3 xb3_3 band3 vss vss nmos_lvt l=20n nfin=128 $ 16 fins per 2.46 fF, as in the DCO
Cb4_3 ph3 xb4_3 {39.39f*cap_scale}
Nb4_3 xb4_3 band4 vss vss nmos_lvt l=20n nfin=256 $ 16 fins per 2.46 fF, as in the DCO
Cb0_4 ph4 xb0_4 {2.462f*cap_scale}
Nb0_4 xb0_4 band0 vss vss nmos_lvt l=20n nfin=16 $ 16 fins per 2.46 fF, as in the DCO
Cb1_4 ph4 xb1_4 {4.924f*cap_scale}
Nb1_4 xb1_4 band1 vss vss nmos_lvt l=20n nfin=32 $ 16 fins per 2.46 fF, as in the DCO
Cb2_4 ph4 xb2_4 {9.847f*cap_scale}
Nb2_4 xb2_4 band2 vss vss nmos_lvt l=20n nfin=64 $ 16 fins per 2.46 fF, as in the DCO
Cb3_4 ph4 xb3_4 {19.69f*cap_scale}
Nb3_4 xb3_4 band3 vss vss nmos_lvt l=20n nfin=128 $ 16 fins per 2.46 fF, as in the DCO
Cb4_4 ph4 xb4_4 {39.39f*cap_scale}
Nb4_4 xb4_4 band4 vss vss nmos_lvt l=20n nfin=256 $ 16 fins per 2.46 fF, as in the DCO
Cb0_5 ph5 xb0_5 {2.462f*cap_scale}
Nb0_5 xb0_5 band0 vss vss nmos_lvt l=20n nfin=16 $ 16 fins per 2.46 fF, as in the DCO
Cb1_5 ph5 xb1_5 {4.924f*cap_scale}
Nb1_5 xb1_5 band1 vss vss nmos_lvt l=20n nfin=32 $ 16 fins per 2.46 fF, as in the DCO
Cb2_5 ph5 xb2_5 {9.847f*cap_scale}
Nb2_5 xb2_5 band2 vss vss nmos_lvt l=20n nfin=64 $ 16 fins per 2.46 fF, as in the DCO
Cb3_5 ph5 xb3_5 {19.69f*cap_scale}
Nb3_5 xb3_5 band3 vss vss nmos_lvt l=20n nfin=128 $ 16 fins per 2.46 fF, as in the DCO
Cb4_5 ph5 xb4_5 {39.39f*cap_scale}
Nb4_5 xb4_5 band4 vss vss nmos_lvt l=20n nfin=256 $ 16 fins per 2.46 fF, as in the DCO
Cb0_6 ph6 xb0_6 {2.462f*cap_scale}
Nb0_6 xb0_6 band0 vss vss nmos_lvt l=20n nfin=16 $ 16 fins per 2.46 fF, as in the DCO
Cb1_6 ph6 xb1_6 {4.924f*cap_scale}
Nb1_6 xb1_6 band1 vss vss nmos_lvt l=20n nfin=32 $ 16 fins per 2.46 fF, as in the DCO
Cb2_6 ph6 xb2_6 {9.847f*cap_scale}
Nb2_6 xb2_6 band2 vss vss nmos_lvt l=20n nfin=64 $ 16 fins per 2.46 fF, as in the DCO
Cb3_6 ph6 xb3_6 {19.69f*cap_scale}
Nb3_6 xb3_6 band3 vss vss nmos_lvt l=20n nfin=128 $ 16 fins per 2.46 fF, as in the DCO
Cb4_6 ph6 xb4_6 {39.39f*cap_scale}
Nb4_6 xb4_6 band4 vss vss nmos_lvt l=20n nfin=256 $ 16 fins per 2.46 fF, as in the DCO
Cb0_7 ph7 xb0_7 {2.462f*cap_scale}
Nb0_7 xb0_7 band0 vss vss nmos_lvt l=20n nfin=16 $ 16 fins per 2.46 fF, as in the DCO
Cb1_7 ph7 xb1_7 {4.924f*cap_scale}
Nb1_7 xb1_7 band1 vss vss nmos_lvt l=20n nfin=32 $ 16 fins per 2.46 fF, as in the DCO
Cb2_7 ph7 xb2_7 {9.847f*cap_scale}
Nb2_7 xb2_7 band2 vss vss nmos_lvt l=20n nfin=64 $ 16 fins per 2.46 fF, as in the DCO
Cb3_7 ph7 xb3_7 {19.69f*cap_scale}
Nb3_7 xb3_7 band3 vss vss nmos_lvt l=20n nfin=128 $ 16 fins per 2.46 fF, as in the DCO
Cb4_7 ph7 xb4_7 {39.39f*cap_scale}
Nb4_7 xb4_7 band4 vss vss nmos_lvt l=20n nfin=256 $ 16 fins per 2.46 fF, as in the DCO

* Replica fine bank
* The whole fine code drives the replica, so that a dither of fine0 moves the PG by one
* fine step. fine7..5 hang on every node and fine4 on stages 0 and 2, while fine3..0 sit
* on one stage each, which bends the phase steps by under 0.3 ps. Each capacitor is sized
* for its effective step against the 0.15 fF wire load on its switch node.
Cf7_0 ph0 xf7_0 {1.775f*cap_scale}
Nf7_0 xf7_0 fine7 vss vss nmos_lvt l=20n nfin=7 $ about 4 fins per fF, as in the DCO
Cf7_1 ph1 xf7_1 {1.775f*cap_scale}
Nf7_1 xf7_1 fine7 vss vss nmos_lvt l=20n nfin=7 $ about 4 fins per fF, as in the DCO
Cf7_2 ph2 xf7_2 {1.775f*cap_scale}
Nf7_2 xf7_2 fine7 vss vss nmos_lvt l=20n nfin=7 $ about 4 fins per fF, as in the DCO
Cf7_3 ph3 xf7_3 {1.775f*cap_scale}
Nf7_3 xf7_3 fine7 vss vss nmos_lvt l=20n nfin=7 $ about 4 fins per fF, as in the DCO
Cf7_4 ph4 xf7_4 {1.775f*cap_scale}
Nf7_4 xf7_4 fine7 vss vss nmos_lvt l=20n nfin=7 $ about 4 fins per fF, as in the DCO
Cf7_5 ph5 xf7_5 {1.775f*cap_scale}
Nf7_5 xf7_5 fine7 vss vss nmos_lvt l=20n nfin=7 $ about 4 fins per fF, as in the DCO
Cf7_6 ph6 xf7_6 {1.775f*cap_scale}
Nf7_6 xf7_6 fine7 vss vss nmos_lvt l=20n nfin=7 $ about 4 fins per fF, as in the DCO
Cf7_7 ph7 xf7_7 {1.775f*cap_scale}
Nf7_7 xf7_7 fine7 vss vss nmos_lvt l=20n nfin=7 $ about 4 fins per fF, as in the DCO
Cf6_0 ph0 xf6_0 {0.9478f*cap_scale}
Nf6_0 xf6_0 fine6 vss vss nmos_lvt l=20n nfin=4 $ about 4 fins per fF, as in the DCO
Cf6_1 ph1 xf6_1 {0.9478f*cap_scale}
Nf6_1 xf6_1 fine6 vss vss nmos_lvt l=20n nfin=4 $ about 4 fins per fF, as in the DCO
Cf6_2 ph2 xf6_2 {0.9478f*cap_scale}
Nf6_2 xf6_2 fine6 vss vss nmos_lvt l=20n nfin=4 $ about 4 fins per fF, as in the DCO
Cf6_3 ph3 xf6_3 {0.9478f*cap_scale}
Nf6_3 xf6_3 fine6 vss vss nmos_lvt l=20n nfin=4 $ about 4 fins per fF, as in the DCO
Cf6_4 ph4 xf6_4 {0.9478f*cap_scale}
Nf6_4 xf6_4 fine6 vss vss nmos_lvt l=20n nfin=4 $ about 4 fins per fF, as in the DCO
Cf6_5 ph5 xf6_5 {0.9478f*cap_scale}
Nf6_5 xf6_5 fine6 vss vss nmos_lvt l=20n nfin=4 $ about 4 fins per fF, as in the DCO
Cf6_6 ph6 xf6_6 {0.9478f*cap_scale}
Nf6_6 xf6_6 fine6 vss vss nmos_lvt l=20n nfin=4 $ about 4 fins per fF, as in the DCO
Cf6_7 ph7 xf6_7 {0.9478f*cap_scale}
Nf6_7 xf6_7 fine6 vss vss nmos_lvt l=20n nfin=4 $ about 4 fins per fF, as in the DCO
Cf5_0 ph0 xf5_0 {0.5225f*cap_scale}
Nf5_0 xf5_0 fine5 vss vss nmos_lvt l=20n nfin=2 $ about 4 fins per fF, as in the DCO
Cf5_1 ph1 xf5_1 {0.5225f*cap_scale}
Nf5_1 xf5_1 fine5 vss vss nmos_lvt l=20n nfin=2 $ about 4 fins per fF, as in the DCO
Cf5_2 ph2 xf5_2 {0.5225f*cap_scale}
Nf5_2 xf5_2 fine5 vss vss nmos_lvt l=20n nfin=2 $ about 4 fins per fF, as in the DCO
Cf5_3 ph3 xf5_3 {0.5225f*cap_scale}
Nf5_3 xf5_3 fine5 vss vss nmos_lvt l=20n nfin=2 $ about 4 fins per fF, as in the DCO
Cf5_4 ph4 xf5_4 {0.5225f*cap_scale}
Nf5_4 xf5_4 fine5 vss vss nmos_lvt l=20n nfin=2 $ about 4 fins per fF, as in the DCO
Cf5_5 ph5 xf5_5 {0.5225f*cap_scale}
Nf5_5 xf5_5 fine5 vss vss nmos_lvt l=20n nfin=2 $ about 4 fins per fF, as in the DCO
Cf5_6 ph6 xf5_6 {0.5225f*cap_scale}
Nf5_6 xf5_6 fine5 vss vss nmos_lvt l=20n nfin=2 $ about 4 fins per fF, as in the DCO
Cf5_7 ph7 xf5_7 {0.5225f*cap_scale}
Nf5_7 xf5_7 fine5 vss vss nmos_lvt l=20n nfin=2 $ about 4 fins per fF, as in the DCO
Cf4_0 ph0 xf4_0 {0.5225f*cap_scale}
Nf4_0 xf4_0 fine4 vss vss nmos_lvt l=20n nfin=2 $ about 4 fins per fF, as in the DCO
Cf4_4 ph4 xf4_4 {0.5225f*cap_scale}
Nf4_4 xf4_4 fine4 vss vss nmos_lvt l=20n nfin=2 $ about 4 fins per fF, as in the DCO
Cf4_2 ph2 xf4_2 {0.5225f*cap_scale}
Nf4_2 xf4_2 fine4 vss vss nmos_lvt l=20n nfin=2 $ about 4 fins per fF, as in the DCO
Cf4_6 ph6 xf4_6 {0.5225f*cap_scale}
Nf4_6 xf4_6 fine4 vss vss nmos_lvt l=20n nfin=2 $ about 4 fins per fF, as in the DCO
Cf3_0 ph0 xf3_0 {0.5225f*cap_scale}
Nf3_0 xf3_0 fine3 vss vss nmos_lvt l=20n nfin=2 $ about 4 fins per fF, as in the DCO
Cf3_4 ph4 xf3_4 {0.5225f*cap_scale}
Nf3_4 xf3_4 fine3 vss vss nmos_lvt l=20n nfin=2 $ about 4 fins per fF, as in the DCO
Cf2_5 ph5 xf2_5 {0.3014f*cap_scale}
Nf2_5 xf2_5 fine2 vss vss nmos_lvt l=20n nfin=1 $ about 4 fins per fF, as in the DCO
Cf2_1 ph1 xf2_1 {0.3014f*cap_scale}
Nf2_1 xf2_1 fine2 vss vss nmos_lvt l=20n nfin=1 $ about 4 fins per fF, as in the DCO
Cf1_2 ph2 xf1_2 {0.1842f*cap_scale}
Nf1_2 xf1_2 fine1 vss vss nmos_lvt l=20n nfin=1 $ about 4 fins per fF, as in the DCO
Cf1_6 ph6 xf1_6 {0.1842f*cap_scale}
Nf1_6 xf1_6 fine1 vss vss nmos_lvt l=20n nfin=1 $ about 4 fins per fF, as in the DCO
Cf0_7 ph7 xf0_7 {0.1169f*cap_scale}
Nf0_7 xf0_7 fine0 vss vss nmos_lvt l=20n nfin=1 $ about 4 fins per fF, as in the DCO
Cf0_3 ph3 xf0_3 {0.1169f*cap_scale}
Nf0_3 xf0_3 fine0 vss vss nmos_lvt l=20n nfin=1 $ about 4 fins per fF, as in the DCO

* Load every node like the DCO's
Cfix0 ph0 vss {1.72f*cap_scale}
Cfix1 ph1 vss {1.72f*cap_scale}
Cfix2 ph2 vss {1.72f*cap_scale}
Cfix3 ph3 vss {1.72f*cap_scale}
Cfix4 ph4 vss {1.72f*cap_scale}
Cfix5 ph5 vss {1.72f*cap_scale}
Cfix6 ph6 vss {1.72f*cap_scale}
Cfix7 ph7 vss {1.72f*cap_scale}

* Wire loads
Cw_pbp pbp vss {0.15f*wire_scale*cap_scale}
Cw_vring vring vss {0.15f*wire_scale*cap_scale}
Cw_inj_en_b inj_en_b vss {0.15f*wire_scale*cap_scale}
Cw_ckb ckb vss {0.15f*wire_scale*cap_scale}
Cw_sk0 sk0 vss {0.15f*wire_scale*cap_scale}
Cw_sk1 sk1 vss {0.15f*wire_scale*cap_scale}
Cw_sk2 sk2 vss {0.15f*wire_scale*cap_scale}
Cw_sk3 sk3 vss {0.15f*wire_scale*cap_scale}
Cw_sk4 sk4 vss {0.15f*wire_scale*cap_scale}
Cw_ip0 ip0 vss {0.15f*wire_scale*cap_scale}
Cw_in0 in0 vss {0.15f*wire_scale*cap_scale}
Cw_ip4 ip4 vss {0.15f*wire_scale*cap_scale}
Cw_in4 in4 vss {0.15f*wire_scale*cap_scale}
Cw_xb0_0 xb0_0 vss {0.15f*wire_scale*cap_scale}
Cw_xb1_0 xb1_0 vss {0.15f*wire_scale*cap_scale}
Cw_xb2_0 xb2_0 vss {0.15f*wire_scale*cap_scale}
Cw_xb3_0 xb3_0 vss {0.15f*wire_scale*cap_scale}
Cw_xb4_0 xb4_0 vss {0.15f*wire_scale*cap_scale}
Cw_xb0_1 xb0_1 vss {0.15f*wire_scale*cap_scale}
Cw_xb1_1 xb1_1 vss {0.15f*wire_scale*cap_scale}
Cw_xb2_1 xb2_1 vss {0.15f*wire_scale*cap_scale}
Cw_xb3_1 xb3_1 vss {0.15f*wire_scale*cap_scale}
Cw_xb4_1 xb4_1 vss {0.15f*wire_scale*cap_scale}
Cw_xb0_2 xb0_2 vss {0.15f*wire_scale*cap_scale}
Cw_xb1_2 xb1_2 vss {0.15f*wire_scale*cap_scale}
Cw_xb2_2 xb2_2 vss {0.15f*wire_scale*cap_scale}
Cw_xb3_2 xb3_2 vss {0.15f*wire_scale*cap_scale}
Cw_xb4_2 xb4_2 vss {0.15f*wire_scale*cap_scale}
Cw_xb0_3 xb0_3 vss {0.15f*wire_scale*cap_scale}
Cw_xb1_3 xb1_3 vss {0.15f*wire_scale*cap_scale}
Cw_xb2_3 xb2_3 vss {0.15f*wire_scale*cap_scale}
Cw_xb3_3 xb3_3 vss {0.15f*wire_scale*cap_scale}
Cw_xb4_3 xb4_3 vss {0.15f*wire_scale*cap_scale}
Cw_xb0_4 xb0_4 vss {0.15f*wire_scale*cap_scale}
Cw_xb1_4 xb1_4 vss {0.15f*wire_scale*cap_scale}
Cw_xb2_4 xb2_4 vss {0.15f*wire_scale*cap_scale}
Cw_xb3_4 xb3_4 vss {0.15f*wire_scale*cap_scale}
Cw_xb4_4 xb4_4 vss {0.15f*wire_scale*cap_scale}
Cw_xb0_5 xb0_5 vss {0.15f*wire_scale*cap_scale}
Cw_xb1_5 xb1_5 vss {0.15f*wire_scale*cap_scale}
Cw_xb2_5 xb2_5 vss {0.15f*wire_scale*cap_scale}
Cw_xb3_5 xb3_5 vss {0.15f*wire_scale*cap_scale}
Cw_xb4_5 xb4_5 vss {0.15f*wire_scale*cap_scale}
Cw_xb0_6 xb0_6 vss {0.15f*wire_scale*cap_scale}
Cw_xb1_6 xb1_6 vss {0.15f*wire_scale*cap_scale}
Cw_xb2_6 xb2_6 vss {0.15f*wire_scale*cap_scale}
Cw_xb3_6 xb3_6 vss {0.15f*wire_scale*cap_scale}
Cw_xb4_6 xb4_6 vss {0.15f*wire_scale*cap_scale}
Cw_xb0_7 xb0_7 vss {0.15f*wire_scale*cap_scale}
Cw_xb1_7 xb1_7 vss {0.15f*wire_scale*cap_scale}
Cw_xb2_7 xb2_7 vss {0.15f*wire_scale*cap_scale}
Cw_xb3_7 xb3_7 vss {0.15f*wire_scale*cap_scale}
Cw_xb4_7 xb4_7 vss {0.15f*wire_scale*cap_scale}
Cw_xf7_0 xf7_0 vss {0.15f*wire_scale*cap_scale}
Cw_xf7_1 xf7_1 vss {0.15f*wire_scale*cap_scale}
Cw_xf7_2 xf7_2 vss {0.15f*wire_scale*cap_scale}
Cw_xf7_3 xf7_3 vss {0.15f*wire_scale*cap_scale}
Cw_xf7_4 xf7_4 vss {0.15f*wire_scale*cap_scale}
Cw_xf7_5 xf7_5 vss {0.15f*wire_scale*cap_scale}
Cw_xf7_6 xf7_6 vss {0.15f*wire_scale*cap_scale}
Cw_xf7_7 xf7_7 vss {0.15f*wire_scale*cap_scale}
Cw_xf6_0 xf6_0 vss {0.15f*wire_scale*cap_scale}
Cw_xf6_1 xf6_1 vss {0.15f*wire_scale*cap_scale}
Cw_xf6_2 xf6_2 vss {0.15f*wire_scale*cap_scale}
Cw_xf6_3 xf6_3 vss {0.15f*wire_scale*cap_scale}
Cw_xf6_4 xf6_4 vss {0.15f*wire_scale*cap_scale}
Cw_xf6_5 xf6_5 vss {0.15f*wire_scale*cap_scale}
Cw_xf6_6 xf6_6 vss {0.15f*wire_scale*cap_scale}
Cw_xf6_7 xf6_7 vss {0.15f*wire_scale*cap_scale}
Cw_xf5_0 xf5_0 vss {0.15f*wire_scale*cap_scale}
Cw_xf5_1 xf5_1 vss {0.15f*wire_scale*cap_scale}
Cw_xf5_2 xf5_2 vss {0.15f*wire_scale*cap_scale}
Cw_xf5_3 xf5_3 vss {0.15f*wire_scale*cap_scale}
Cw_xf5_4 xf5_4 vss {0.15f*wire_scale*cap_scale}
Cw_xf5_5 xf5_5 vss {0.15f*wire_scale*cap_scale}
Cw_xf5_6 xf5_6 vss {0.15f*wire_scale*cap_scale}
Cw_xf5_7 xf5_7 vss {0.15f*wire_scale*cap_scale}
Cw_xf4_0 xf4_0 vss {0.15f*wire_scale*cap_scale}
Cw_xf4_4 xf4_4 vss {0.15f*wire_scale*cap_scale}
Cw_xf4_2 xf4_2 vss {0.15f*wire_scale*cap_scale}
Cw_xf4_6 xf4_6 vss {0.15f*wire_scale*cap_scale}
Cw_xf3_0 xf3_0 vss {0.15f*wire_scale*cap_scale}
Cw_xf3_4 xf3_4 vss {0.15f*wire_scale*cap_scale}
Cw_xf2_5 xf2_5 vss {0.15f*wire_scale*cap_scale}
Cw_xf2_1 xf2_1 vss {0.15f*wire_scale*cap_scale}
Cw_xf1_2 xf1_2 vss {0.15f*wire_scale*cap_scale}
Cw_xf1_6 xf1_6 vss {0.15f*wire_scale*cap_scale}
Cw_xf0_7 xf0_7 vss {0.15f*wire_scale*cap_scale}
Cw_xf0_3 xf0_3 vss {0.15f*wire_scale*cap_scale}

.ends cicla_pg
