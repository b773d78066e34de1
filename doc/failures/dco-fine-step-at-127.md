# Fine bank step at code 127 to 128

The first fine bank used capacitors of 0.235 fF x 2^b with switches of 2^b fins. At tt,
band 8, the step from fine 127 to 128 was 0.445 ps of period against an average of
0.106 ps, 4.2 LSB (scratch run with ideal code sources, 20 periods a code). The cause is
the 0.15 fF wire load on each switch node. It sits in series with the bit capacitor when
the switch is off, so it takes 37 % off bit 0 and 3 % off bit 5, and the low bits add up
to less than bit 7.

The bit capacitors are now sized so that each bit gives 0.2 fF x 2^b of effective
capacitance against that load (0.306 fF for bit 0 up to 27.1 fF for bit 7). The same
run then gave a 127 to 128 step of 1.08 LSB. Doubled wire loads bring part of the error
back, as the load no longer matches the sizing.
