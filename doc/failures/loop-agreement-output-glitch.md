# Extra output edge in the settling run

The first agreement measurement on the tt settling run stopped with "out_edges: interval
115 is 1.238e-10 s against 2.5e-10 s". The behavioural output buffer delays ph0 through
an XSPICE delay line, and on one falling edge of ph_out0 the saved waveform stepped back
up across mid-swing (0.346 V, 0.355 V, 0.310 V). That counted as a rising crossing half a
period early.

The agreement now takes a rising crossing only after ph_out0 has fallen below a quarter
of its swing since the last one, and the same run gave 109 clean cycles of phase error.
