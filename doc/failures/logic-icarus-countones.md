# Icarus miscounts a cast $countones of an expression

A probe of the TDC decoder's distance count, written as `4'($countones(x ^ 8'hF0))` inside `always_comb`, gave 14 for x = 0x00 and 3 for x = 0xF0 in Icarus 13, where 4 and 0 are right. The same count without the size cast, or applied to a plain variable, was right, so the fault lies in how Icarus sizes the argument under the cast. No corner was involved. The decoder counts ones with a function of its own instead of `$countones`, and the phase word test compares all 256 bit patterns in both Icarus and Verilator.
