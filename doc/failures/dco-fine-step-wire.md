# Fine step over budget with doubled wire loads

With wire_scale 2 the dco bench at ss_hot gave a fine step of 4.01 MHz at 4 GHz (band 0,
fine codes 121 to 129), against 2.46 MHz at wire_scale 1 and the plan's 2.5 MHz. The four-code
step around the 4 GHz point now spans the 127 to 128 carry. The fine bits are sized against a
0.15 fF load on each switch node, and every extra 0.15 fF takes about that much off each bit.
Seven low bits then lose about 1 fF together against bit 7, and the carry step grows to about
3.9 LSB (closed-form estimate from the bit sizes).

This is not fixed. Only a larger fine LSB against the wire load cures it, which means a
larger ring at more power. The 2x margin report carries the figure; band range and overlap
hold at 2x (4.32 GHz, 0.82 GHz, 20.3 %).
