# d_cosim ports wider than 32 bits are garbled

A 40-bit echo module built with `ngspice vlnggen` returned bits 39 to 32 as copies of bits 7 to 0 (pattern 0x9A12345678 came back as 0x7812345678). No transistor corner was involved, since the run was a plain digital ngspice deck. The ngspice Verilator shim sets and reads port bits with `1 << index` on an int, so a shift of 32 or more wraps. The control wrapper now splits its 59 input bits and 46 output bits into two ports each, both in Verilator's 32-bit port class so that they keep their declaration order, and `benches/cosim/build.sh` checks that order in the generated headers.
