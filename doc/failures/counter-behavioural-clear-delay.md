# Behavioural counter cleared 1 ns late

In the behavioural stand-in of the counter, clear reached the flops' reset pins but the
count stayed up for 1 ns after clear rose. A run with a 7.6 GHz clock still read the old
count 1 ns into a 2 ns clear pulse. The XSPICE d_dff model gives its set and reset
inputs 1 ns of delay unless set_delay and reset_delay are given, and the stand-in had
set only the clock and output delays because its flops had no reset before.

The flop model now sets both to 1 ps, like every other delay of the stand-in, and the
same run reads zero 0.1 ns after clear rises.
