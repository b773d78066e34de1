# Closed-loop top level has no operating point at ff_cold

At ff_cold the loop bench's fixed-code run of the top level stopped at 45 ps with "timestep
too small" at node `xtop.vdd_ip` with a 5 ps maximum step, and passed with a 2 ps step. The
bench now reruns a top-level run at 2 ps when this stop appears. The closed-loop transistor
run then failed in its operating point at both 3 ps and 2 ps: gmin and source stepping
failed, and the transient operating point stopped with "timestep too small" at the initial
time point. The same deck finds its operating point at tt and ss_hot.

The cause has not been found yet. The ff_cold rows of the closed loop stand in
`signoff/pending` until the corners are brought up.
