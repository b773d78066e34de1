* CICLA DCO with a filtered header gate and a copy start, candidate
* Pairs with the 10x bias candidate.  Not adopted: it doubles the dco bench's CPU time and
* its start-up run stopped at the fall of en at ff_cold (DCO start from an open copy of the bias).

.subckt cicla_dco vdd vss en pbias band4 band3 band2 band1 band0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 inj_p inj_n ck_dco

* Starve the ring through one header
* The header mirrors the bias diode at 44x.  It sits near the edge of saturation at tt and
* ss_hot and saturates at ff_cold, which takes about a fifth off the fast corner's frequency
* and so narrows the band range the corners ask for.
Nhead vring hgate vdd vdd pmos_lvt l=60n nfin=880 $ same length as the bias diode for a clean mirror
Cvring vring vss {4p*cap_scale}

* Filter the header gate
* The bias's own current noise would reach the ring through the mirror up to about 30 MHz.
* The gate sits behind a 30 kHz low-pass instead, so the loop takes out what is left.
Rgate pbias hgate {530k*res_scale}
Cgate hgate vdd {10p*cap_scale}

* Time the start
* Both timers charge from pbias, so they count from the moment the bias runs, and both
* rest at vdd, where they draw nothing.  copy is high until ta has charged, about 15 ns
* after the bias runs, and hold until tb has, about 60 ns later.
Ntimea1 tam pbias vdd vdd pmos_lvt l=60n nfin=1 $ two in series at the bias density, about 2 uA
Ntimea2 ta pbias tam vdd pmos_lvt l=60n nfin=1 $ second of the pair
Ctimea ta vss {0.15p*cap_scale}
Nreseta ta en_b vss vss nmos_lvt l=20n nfin=2 $ empties the timer while disabled
Ntimeb1 tbm pbias vdd vdd pmos_lvt l=60n nfin=1 $ two in series at the bias density, about 2 uA
Ntimeb2 tb pbias tbm vdd pmos_lvt l=60n nfin=1 $ second of the pair
Ctimeb tb vss {0.45p*cap_scale}
Nresetb tb en_b vss vss nmos_lvt l=20n nfin=2 $ empties the timer while disabled
Ncopyp1 copym ta vdd vdd pmos_lvt l=20n nfin=2 $ nor of ta and en_b
Ncopyp2 copy en_b copym vdd pmos_lvt l=20n nfin=2 $ nor of ta and en_b
Ncopyn1 copy ta vss vss nmos_lvt l=20n nfin=1 $ nor of ta and en_b
Ncopyn2 copy en_b vss vss nmos_lvt l=20n nfin=1 $ nor of ta and en_b
Ncopybp copy_b copy vdd vdd pmos_lvt l=20n nfin=1 $ logic inverter
Ncopybn copy_b copy vss vss nmos_lvt l=20n nfin=1 $ logic inverter
Nholdp1 holdm tb vdd vdd pmos_lvt l=20n nfin=2 $ nor of tb and en_b
Nholdp2 hold en_b holdm vdd pmos_lvt l=20n nfin=2 $ nor of tb and en_b
Nholdn1 hold tb vss vss nmos_lvt l=20n nfin=1 $ nor of tb and en_b
Nholdn2 hold en_b vss vss nmos_lvt l=20n nfin=1 $ nor of tb and en_b
Nholdbp hold_b hold vdd vdd pmos_lvt l=20n nfin=1 $ logic inverter
Nholdbn hold_b hold vss vss nmos_lvt l=20n nfin=1 $ logic inverter
Ntrimp1 trimm hold_b vdd vdd pmos_lvt l=20n nfin=2 $ nor of hold_b and copy: trim after the copy until hold falls
Ntrimp2 trim copy trimm vdd pmos_lvt l=20n nfin=2 $ nor of hold_b and copy
Ntrimn1 trim hold_b vss vss nmos_lvt l=20n nfin=1 $ nor of hold_b and copy
Ntrimn2 trim copy vss vss nmos_lvt l=20n nfin=1 $ nor of hold_b and copy

* Charge the gate from a copy of the bias loop
* The bias cannot move 10 pF quickly, since its loop gain is close to one.  An open copy of
* its loop charges the gate instead: a mirror of pbias into a diode gives a local nbias,
* which drives a 10x copy of the bias's degenerated sink into a 10x copy of its diode on
* the gate.  Every device sits at the voltages of its twin in the bias, so the gate lands
* on pbias, and the copy has no loop of its own to start.  The local nbias runs all the
* time (70 uA), because a diode left at zero current stops the operating point at
* ff_cold.  The sink draws about 0.7 mA while on.
Ncmirror cnb pbias vdd vdd pmos_lvt l=60n nfin=20 $ same as the bias mirror
Ncref cnb cnb vss vss nmos_lvt l=60n nfin=20 $ same as the bias reference diode
Ncpassn sgate copy cnb vss nmos_lvt l=20n nfin=8 $ passes the local nbias to the sink, against the sink's gate leakage
Ncpassp sgate copy_b cnb vdd pmos_lvt l=20n nfin=4 $ other half of the pass gate
Ncoff sgate copy_b vss vss nmos_lvt l=20n nfin=2 $ holds the sink off after the copy
Ncsink cdrain sgate cdeg vss nmos_lvt l=60n nfin=800 $ 10x the bias's degenerated sink
Rcdeg cdeg vss {100*res_scale}
Ncdiode cdrain hgate vdd vdd pmos_lvt l=60n nfin=200 $ 10x the bias diode
Ncjoin hgate copy cdrain vss nmos_lvt l=60n nfin=16 $ closes the copy's diode on the gate; long, to leak little into the 530 k

* Trim the gate from pbias
* Once the copy has let go, the bypass joins the gate to pbias until hold falls, so the bias
* takes out what is left of the copy's error.
Nbypass hgate trim pbias vss nmos_lvt l=20n nfin=32 $ a few hundred ohm; nmos, since the gate sits near 0.3 V

* Release the header when disabled
* The pull-up's source is an inverter output that falls to vss while enabled, so the pmos
* sits reverse biased and leaks nothing into the 530 k.
* A local inverter drives the release devices, since a kit buffer on en could not swing
* their 68 fins within a 10 ps step at ff_cold.
Nenlp en_l en_b vdd vdd pmos_lvt l=20n nfin=8 $ drives the release devices
Nenln en_l en_b vss vss nmos_lvt l=20n nfin=8 $ drives the release devices
Nrelp release en_l vdd vdd pmos_lvt l=20n nfin=32 $ drives the 10 pF up within a few ns
Nreln release en_l vss vss nmos_lvt l=20n nfin=4 $ holds release at vss while enabled
Nrelease hgate en_l release vdd pmos_lvt l=20n nfin=32 $ pulls the gate to vdd while disabled

* Stage 1
Nstage1pp p1 p3 vring vdd pmos_lvt l=40n nfin=128 $ 2x minimum length for flicker, width sets the ring current
Nstage1pn p1 p3 vss vss nmos_lvt l=40n nfin=128 $ matches the pmos drive
Nstage1np n1 n3 vring vdd pmos_lvt l=40n nfin=128 $ 2x minimum length for flicker, width sets the ring current
Nstage1nn n1 n3 vss vss nmos_lvt l=40n nfin=128 $ matches the pmos drive
Nlatch1pp p1 n1 vring vdd pmos_lvt l=40n nfin=64 $ half the main inverter keeps the halves apart without stalling
Nlatch1pn p1 n1 vss vss nmos_lvt l=40n nfin=64 $ half the main inverter
Nlatch1np n1 p1 vring vdd pmos_lvt l=40n nfin=64 $ half the main inverter keeps the halves apart without stalling
Nlatch1nn n1 p1 vss vss nmos_lvt l=40n nfin=64 $ half the main inverter

* Stage 2
Nstage2pp inj_p p1 vring vdd pmos_lvt l=40n nfin=128 $ 2x minimum length for flicker, width sets the ring current
Nstage2pn inj_p p1 vss vss nmos_lvt l=40n nfin=128 $ matches the pmos drive
Nstage2np inj_n n1 vring vdd pmos_lvt l=40n nfin=128 $ 2x minimum length for flicker, width sets the ring current
Nstage2nn inj_n n1 vss vss nmos_lvt l=40n nfin=128 $ matches the pmos drive
Nlatch2pp inj_p inj_n vring vdd pmos_lvt l=40n nfin=64 $ half the main inverter keeps the halves apart without stalling
Nlatch2pn inj_p inj_n vss vss nmos_lvt l=40n nfin=64 $ half the main inverter
Nlatch2np inj_n inj_p vring vdd pmos_lvt l=40n nfin=64 $ half the main inverter keeps the halves apart without stalling
Nlatch2nn inj_n inj_p vss vss nmos_lvt l=40n nfin=64 $ half the main inverter

* Stage 3
Nstage3pp p3 inj_p vring vdd pmos_lvt l=40n nfin=128 $ 2x minimum length for flicker, width sets the ring current
Nstage3pn p3 inj_p vss vss nmos_lvt l=40n nfin=128 $ matches the pmos drive
Nstage3np n3 inj_n vring vdd pmos_lvt l=40n nfin=128 $ 2x minimum length for flicker, width sets the ring current
Nstage3nn n3 inj_n vss vss nmos_lvt l=40n nfin=128 $ matches the pmos drive
Nlatch3pp p3 n3 vring vdd pmos_lvt l=40n nfin=64 $ half the main inverter keeps the halves apart without stalling
Nlatch3pn p3 n3 vss vss nmos_lvt l=40n nfin=64 $ half the main inverter
Nlatch3np n3 p3 vring vdd pmos_lvt l=40n nfin=64 $ half the main inverter keeps the halves apart without stalling
Nlatch3nn n3 p3 vss vss nmos_lvt l=40n nfin=64 $ half the main inverter

* Pad every node to set the fastest band
Cfix_p1 p1 vss {46f*cap_scale}
Cfix_n1 n1 vss {46f*cap_scale}
Cfix_inj_p inj_p vss {46f*cap_scale}
Cfix_inj_n inj_n vss {46f*cap_scale}
Cfix_p3 p3 vss {46f*cap_scale}
Cfix_n3 n3 vss {46f*cap_scale}

* Switch the band bank on every node
* Each bit hangs a capacitor on a switch to vss, and the switch width follows the capacitor
* so that every bit has the same 1.1 ps time constant and the same off-state ratio.
Cband0_p1 p1 xb0_p1 {13.4f*cap_scale}
Nband0_p1 xb0_p1 band0 vss vss nmos_lvt l=20n nfin=64 $ 64 fins per 13.4 fF unit
Cband1_p1 p1 xb1_p1 {26.8f*cap_scale}
Nband1_p1 xb1_p1 band1 vss vss nmos_lvt l=20n nfin=128 $ 64 fins per 13.4 fF unit
Cband2_p1 p1 xb2_p1 {53.6f*cap_scale}
Nband2_p1 xb2_p1 band2 vss vss nmos_lvt l=20n nfin=256 $ 64 fins per 13.4 fF unit
Cband3_p1 p1 xb3_p1 {107.2f*cap_scale}
Nband3_p1 xb3_p1 band3 vss vss nmos_lvt l=20n nfin=512 $ 64 fins per 13.4 fF unit
Cband4_p1 p1 xb4_p1 {214.4f*cap_scale}
Nband4_p1 xb4_p1 band4 vss vss nmos_lvt l=20n nfin=1024 $ 64 fins per 13.4 fF unit
Cband0_n1 n1 xb0_n1 {13.4f*cap_scale}
Nband0_n1 xb0_n1 band0 vss vss nmos_lvt l=20n nfin=64 $ 64 fins per 13.4 fF unit
Cband1_n1 n1 xb1_n1 {26.8f*cap_scale}
Nband1_n1 xb1_n1 band1 vss vss nmos_lvt l=20n nfin=128 $ 64 fins per 13.4 fF unit
Cband2_n1 n1 xb2_n1 {53.6f*cap_scale}
Nband2_n1 xb2_n1 band2 vss vss nmos_lvt l=20n nfin=256 $ 64 fins per 13.4 fF unit
Cband3_n1 n1 xb3_n1 {107.2f*cap_scale}
Nband3_n1 xb3_n1 band3 vss vss nmos_lvt l=20n nfin=512 $ 64 fins per 13.4 fF unit
Cband4_n1 n1 xb4_n1 {214.4f*cap_scale}
Nband4_n1 xb4_n1 band4 vss vss nmos_lvt l=20n nfin=1024 $ 64 fins per 13.4 fF unit
Cband0_inj_p inj_p xb0_inj_p {13.4f*cap_scale}
Nband0_inj_p xb0_inj_p band0 vss vss nmos_lvt l=20n nfin=64 $ 64 fins per 13.4 fF unit
Cband1_inj_p inj_p xb1_inj_p {26.8f*cap_scale}
Nband1_inj_p xb1_inj_p band1 vss vss nmos_lvt l=20n nfin=128 $ 64 fins per 13.4 fF unit
Cband2_inj_p inj_p xb2_inj_p {53.6f*cap_scale}
Nband2_inj_p xb2_inj_p band2 vss vss nmos_lvt l=20n nfin=256 $ 64 fins per 13.4 fF unit
Cband3_inj_p inj_p xb3_inj_p {107.2f*cap_scale}
Nband3_inj_p xb3_inj_p band3 vss vss nmos_lvt l=20n nfin=512 $ 64 fins per 13.4 fF unit
Cband4_inj_p inj_p xb4_inj_p {214.4f*cap_scale}
Nband4_inj_p xb4_inj_p band4 vss vss nmos_lvt l=20n nfin=1024 $ 64 fins per 13.4 fF unit
Cband0_inj_n inj_n xb0_inj_n {13.4f*cap_scale}
Nband0_inj_n xb0_inj_n band0 vss vss nmos_lvt l=20n nfin=64 $ 64 fins per 13.4 fF unit
Cband1_inj_n inj_n xb1_inj_n {26.8f*cap_scale}
Nband1_inj_n xb1_inj_n band1 vss vss nmos_lvt l=20n nfin=128 $ 64 fins per 13.4 fF unit
Cband2_inj_n inj_n xb2_inj_n {53.6f*cap_scale}
Nband2_inj_n xb2_inj_n band2 vss vss nmos_lvt l=20n nfin=256 $ 64 fins per 13.4 fF unit
Cband3_inj_n inj_n xb3_inj_n {107.2f*cap_scale}
Nband3_inj_n xb3_inj_n band3 vss vss nmos_lvt l=20n nfin=512 $ 64 fins per 13.4 fF unit
Cband4_inj_n inj_n xb4_inj_n {214.4f*cap_scale}
Nband4_inj_n xb4_inj_n band4 vss vss nmos_lvt l=20n nfin=1024 $ 64 fins per 13.4 fF unit
Cband0_p3 p3 xb0_p3 {13.4f*cap_scale}
Nband0_p3 xb0_p3 band0 vss vss nmos_lvt l=20n nfin=64 $ 64 fins per 13.4 fF unit
Cband1_p3 p3 xb1_p3 {26.8f*cap_scale}
Nband1_p3 xb1_p3 band1 vss vss nmos_lvt l=20n nfin=128 $ 64 fins per 13.4 fF unit
Cband2_p3 p3 xb2_p3 {53.6f*cap_scale}
Nband2_p3 xb2_p3 band2 vss vss nmos_lvt l=20n nfin=256 $ 64 fins per 13.4 fF unit
Cband3_p3 p3 xb3_p3 {107.2f*cap_scale}
Nband3_p3 xb3_p3 band3 vss vss nmos_lvt l=20n nfin=512 $ 64 fins per 13.4 fF unit
Cband4_p3 p3 xb4_p3 {214.4f*cap_scale}
Nband4_p3 xb4_p3 band4 vss vss nmos_lvt l=20n nfin=1024 $ 64 fins per 13.4 fF unit
Cband0_n3 n3 xb0_n3 {13.4f*cap_scale}
Nband0_n3 xb0_n3 band0 vss vss nmos_lvt l=20n nfin=64 $ 64 fins per 13.4 fF unit
Cband1_n3 n3 xb1_n3 {26.8f*cap_scale}
Nband1_n3 xb1_n3 band1 vss vss nmos_lvt l=20n nfin=128 $ 64 fins per 13.4 fF unit
Cband2_n3 n3 xb2_n3 {53.6f*cap_scale}
Nband2_n3 xb2_n3 band2 vss vss nmos_lvt l=20n nfin=256 $ 64 fins per 13.4 fF unit
Cband3_n3 n3 xb3_n3 {107.2f*cap_scale}
Nband3_n3 xb3_n3 band3 vss vss nmos_lvt l=20n nfin=512 $ 64 fins per 13.4 fF unit
Cband4_n3 n3 xb4_n3 {214.4f*cap_scale}
Nband4_n3 xb4_n3 band4 vss vss nmos_lvt l=20n nfin=1024 $ 64 fins per 13.4 fF unit

* Switch the fine bank on stage 1
* One stage carries the fine bank to keep the device count down, and its capacitors are three
* times larger than a bank spread over all stages would need.  The lower bits are sized up
* against the fixed 0.15 fF wire load on their switch node, so every bit steps 0.2 fF of
* effective capacitance per LSB and the step at code 127 to 128 stays near one LSB.
Cfine0_p1 p1 xf0_p1 {0.306f*cap_scale}
Nfine0_p1 xf0_p1 fine0 vss vss nmos_lvt l=20n nfin=1 $ binary by fins, about 1.6 ps time constant
Cfine1_p1 p1 xf1_p1 {0.53f*cap_scale}
Nfine1_p1 xf1_p1 fine1 vss vss nmos_lvt l=20n nfin=2 $ binary by fins, about 1.6 ps time constant
Cfine2_p1 p1 xf2_p1 {0.962f*cap_scale}
Nfine2_p1 xf2_p1 fine2 vss vss nmos_lvt l=20n nfin=4 $ binary by fins, about 1.6 ps time constant
Cfine3_p1 p1 xf3_p1 {1.81f*cap_scale}
Nfine3_p1 xf3_p1 fine3 vss vss nmos_lvt l=20n nfin=8 $ binary by fins, about 1.6 ps time constant
Cfine4_p1 p1 xf4_p1 {3.5f*cap_scale}
Nfine4_p1 xf4_p1 fine4 vss vss nmos_lvt l=20n nfin=16 $ binary by fins, about 1.6 ps time constant
Cfine5_p1 p1 xf5_p1 {6.87f*cap_scale}
Nfine5_p1 xf5_p1 fine5 vss vss nmos_lvt l=20n nfin=32 $ binary by fins, about 1.6 ps time constant
Cfine6_p1 p1 xf6_p1 {13.6f*cap_scale}
Nfine6_p1 xf6_p1 fine6 vss vss nmos_lvt l=20n nfin=64 $ binary by fins, about 1.6 ps time constant
Cfine7_p1 p1 xf7_p1 {27.1f*cap_scale}
Nfine7_p1 xf7_p1 fine7 vss vss nmos_lvt l=20n nfin=128 $ binary by fins, about 1.6 ps time constant
Cfine0_n1 n1 xf0_n1 {0.306f*cap_scale}
Nfine0_n1 xf0_n1 fine0 vss vss nmos_lvt l=20n nfin=1 $ binary by fins, about 1.6 ps time constant
Cfine1_n1 n1 xf1_n1 {0.53f*cap_scale}
Nfine1_n1 xf1_n1 fine1 vss vss nmos_lvt l=20n nfin=2 $ binary by fins, about 1.6 ps time constant
Cfine2_n1 n1 xf2_n1 {0.962f*cap_scale}
Nfine2_n1 xf2_n1 fine2 vss vss nmos_lvt l=20n nfin=4 $ binary by fins, about 1.6 ps time constant
Cfine3_n1 n1 xf3_n1 {1.81f*cap_scale}
Nfine3_n1 xf3_n1 fine3 vss vss nmos_lvt l=20n nfin=8 $ binary by fins, about 1.6 ps time constant
Cfine4_n1 n1 xf4_n1 {3.5f*cap_scale}
Nfine4_n1 xf4_n1 fine4 vss vss nmos_lvt l=20n nfin=16 $ binary by fins, about 1.6 ps time constant
Cfine5_n1 n1 xf5_n1 {6.87f*cap_scale}
Nfine5_n1 xf5_n1 fine5 vss vss nmos_lvt l=20n nfin=32 $ binary by fins, about 1.6 ps time constant
Cfine6_n1 n1 xf6_n1 {13.6f*cap_scale}
Nfine6_n1 xf6_n1 fine6 vss vss nmos_lvt l=20n nfin=64 $ binary by fins, about 1.6 ps time constant
Cfine7_n1 n1 xf7_n1 {27.1f*cap_scale}
Nfine7_n1 xf7_n1 fine7 vss vss nmos_lvt l=20n nfin=128 $ binary by fins, about 1.6 ps time constant

* Stop the ring when disabled
* The clamps hold p1 and inj_n low.  Each fights only a starved pull-up, and the state left is
* unequal on the two halves, so the ring restarts in its differential mode.
Nenp en_b en vdd vdd pmos_lvt l=20n nfin=4 $ drives the clamp gates and the start logic
Nenn en_b en vss vss nmos_lvt l=20n nfin=4 $ drives the clamp gates and the start logic
Nclamp1 p1 en_b vss vss nmos_lvt l=20n nfin=64 $ outpulls the header-fed pmos of stage 1
Nclamp2 inj_n en_b vss vss nmos_lvt l=20n nfin=64 $ outpulls the header-fed pmos of stage 2

* Buffer the counter clock
* The first inverter runs from vring, the swing of its input.  From vdd it idles half on and
* the solver stalls on its edge at ff_cold.
Nclk1p ck_b p3 vring vdd pmos_lvt l=20n nfin=4 $ small, to load p3 lightly
Nclk1n ck_b p3 vss vss nmos_lvt l=20n nfin=4 $ small, to load p3 lightly
Nclk2p ck_dco ck_b vdd vdd pmos_lvt l=20n nfin=2 $ full swing into one counter input and 1 fF, edges kept near 10 ps
Nclk2n ck_dco ck_b vss vss nmos_lvt l=20n nfin=2 $ full swing into one counter input and 1 fF

* Load the local wires
Cw_vring vring vss {0.15f*wire_scale*cap_scale}
Cw_hgate hgate vss {0.15f*wire_scale*cap_scale}
Cw_tam tam vss {0.15f*wire_scale*cap_scale}
Cw_ta ta vss {0.15f*wire_scale*cap_scale}
Cw_tbm tbm vss {0.15f*wire_scale*cap_scale}
Cw_tb tb vss {0.15f*wire_scale*cap_scale}
Cw_copym copym vss {0.15f*wire_scale*cap_scale}
Cw_copy copy vss {0.15f*wire_scale*cap_scale}
Cw_copy_b copy_b vss {0.15f*wire_scale*cap_scale}
Cw_holdm holdm vss {0.15f*wire_scale*cap_scale}
Cw_hold hold vss {0.15f*wire_scale*cap_scale}
Cw_hold_b hold_b vss {0.15f*wire_scale*cap_scale}
Cw_trimm trimm vss {0.15f*wire_scale*cap_scale}
Cw_trim trim vss {0.15f*wire_scale*cap_scale}
Cw_cdrain cdrain vss {0.15f*wire_scale*cap_scale}
Cw_sgate sgate vss {0.15f*wire_scale*cap_scale}
Cw_cnb cnb vss {0.15f*wire_scale*cap_scale}
Cw_cdeg cdeg vss {0.15f*wire_scale*cap_scale}
Cw_release release vss {0.15f*wire_scale*cap_scale}
Cw_en_l en_l vss {0.15f*wire_scale*cap_scale}
Cw_p1 p1 vss {0.15f*wire_scale*cap_scale}
Cw_n1 n1 vss {0.15f*wire_scale*cap_scale}
Cw_p3 p3 vss {0.15f*wire_scale*cap_scale}
Cw_n3 n3 vss {0.15f*wire_scale*cap_scale}
Cw_en_b en_b vss {0.15f*wire_scale*cap_scale}
Cw_ck_b ck_b vss {0.15f*wire_scale*cap_scale}
Cw_xb0_p1 xb0_p1 vss {0.15f*wire_scale*cap_scale}
Cw_xb1_p1 xb1_p1 vss {0.15f*wire_scale*cap_scale}
Cw_xb2_p1 xb2_p1 vss {0.15f*wire_scale*cap_scale}
Cw_xb3_p1 xb3_p1 vss {0.15f*wire_scale*cap_scale}
Cw_xb4_p1 xb4_p1 vss {0.15f*wire_scale*cap_scale}
Cw_xb0_n1 xb0_n1 vss {0.15f*wire_scale*cap_scale}
Cw_xb1_n1 xb1_n1 vss {0.15f*wire_scale*cap_scale}
Cw_xb2_n1 xb2_n1 vss {0.15f*wire_scale*cap_scale}
Cw_xb3_n1 xb3_n1 vss {0.15f*wire_scale*cap_scale}
Cw_xb4_n1 xb4_n1 vss {0.15f*wire_scale*cap_scale}
Cw_xb0_inj_p xb0_inj_p vss {0.15f*wire_scale*cap_scale}
Cw_xb1_inj_p xb1_inj_p vss {0.15f*wire_scale*cap_scale}
Cw_xb2_inj_p xb2_inj_p vss {0.15f*wire_scale*cap_scale}
Cw_xb3_inj_p xb3_inj_p vss {0.15f*wire_scale*cap_scale}
Cw_xb4_inj_p xb4_inj_p vss {0.15f*wire_scale*cap_scale}
Cw_xb0_inj_n xb0_inj_n vss {0.15f*wire_scale*cap_scale}
Cw_xb1_inj_n xb1_inj_n vss {0.15f*wire_scale*cap_scale}
Cw_xb2_inj_n xb2_inj_n vss {0.15f*wire_scale*cap_scale}
Cw_xb3_inj_n xb3_inj_n vss {0.15f*wire_scale*cap_scale}
Cw_xb4_inj_n xb4_inj_n vss {0.15f*wire_scale*cap_scale}
Cw_xb0_p3 xb0_p3 vss {0.15f*wire_scale*cap_scale}
Cw_xb1_p3 xb1_p3 vss {0.15f*wire_scale*cap_scale}
Cw_xb2_p3 xb2_p3 vss {0.15f*wire_scale*cap_scale}
Cw_xb3_p3 xb3_p3 vss {0.15f*wire_scale*cap_scale}
Cw_xb4_p3 xb4_p3 vss {0.15f*wire_scale*cap_scale}
Cw_xb0_n3 xb0_n3 vss {0.15f*wire_scale*cap_scale}
Cw_xb1_n3 xb1_n3 vss {0.15f*wire_scale*cap_scale}
Cw_xb2_n3 xb2_n3 vss {0.15f*wire_scale*cap_scale}
Cw_xb3_n3 xb3_n3 vss {0.15f*wire_scale*cap_scale}
Cw_xb4_n3 xb4_n3 vss {0.15f*wire_scale*cap_scale}
Cw_xf0_p1 xf0_p1 vss {0.15f*wire_scale*cap_scale}
Cw_xf1_p1 xf1_p1 vss {0.15f*wire_scale*cap_scale}
Cw_xf2_p1 xf2_p1 vss {0.15f*wire_scale*cap_scale}
Cw_xf3_p1 xf3_p1 vss {0.15f*wire_scale*cap_scale}
Cw_xf4_p1 xf4_p1 vss {0.15f*wire_scale*cap_scale}
Cw_xf5_p1 xf5_p1 vss {0.15f*wire_scale*cap_scale}
Cw_xf6_p1 xf6_p1 vss {0.15f*wire_scale*cap_scale}
Cw_xf7_p1 xf7_p1 vss {0.15f*wire_scale*cap_scale}
Cw_xf0_n1 xf0_n1 vss {0.15f*wire_scale*cap_scale}
Cw_xf1_n1 xf1_n1 vss {0.15f*wire_scale*cap_scale}
Cw_xf2_n1 xf2_n1 vss {0.15f*wire_scale*cap_scale}
Cw_xf3_n1 xf3_n1 vss {0.15f*wire_scale*cap_scale}
Cw_xf4_n1 xf4_n1 vss {0.15f*wire_scale*cap_scale}
Cw_xf5_n1 xf5_n1 vss {0.15f*wire_scale*cap_scale}
Cw_xf6_n1 xf6_n1 vss {0.15f*wire_scale*cap_scale}
Cw_xf7_n1 xf7_n1 vss {0.15f*wire_scale*cap_scale}

.ends cicla_dco
