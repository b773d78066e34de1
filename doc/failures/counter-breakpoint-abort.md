# Counter sweep aborted where the reference met phase 0

The first run of the counter sweep in one transient (16 positions at tt, reference period
4T + T/128, max step 3 ps) aborted at 3.600 ns with "Timestep too small; time = 3.6e-09,
timestep = 1.875e-24: trouble with node ph_src", and again at 2 ps and 1.5 ps. The
reference delay had been chosen so that the first counted cycle put the reference's
source edge exactly on the phase-0 source edge. At 3.6 ns both pulse sources had a
breakpoint at the same time, computed along two paths and a rounding error apart, so
ngspice had to take a step of about 1e-24 s between them. The node named in the message
is only the first node that failed to converge at that step.

Each counted cycle now sits half a position (T/256) after phase 0. With the reference
sliding by T/128 a cycle, no edge of the reference (rise or fall, start or end of its
20 ps ramp) can then meet a phase edge exactly anywhere in the sweep, and the nearest
pair of breakpoints is 0.3 ps apart. The same run then passed at 3 ps.

The earlier aborts of the counter bench (doc/failures/counter-timestep-abort.md) were
seen in runs whose reference slid by T/64 or T/128 from a delay of whole picoseconds,
so some of them may have had the same cause.

Two more conditions were needed for the kit buffers at the inputs. A pulse source
straight on a buffer input, or through 1 kΩ onto a net with no capacitance, stalled the
solver at the buffer's first stage (a probe of the counter's input buffers alone at a
10 ps max step aborted at 16 ns), because the kit cell's own nodes carry only
attofarads behind milliohm resistors. Each source now drives its buffer through 1 kΩ
onto a 1 fF wire load, and the same probe ran 40 ns.
