# Loop bench drift at release in CI

In the clean-clone CI run of 6cb3d1c the loop bench at tt released the transistor run with
the DCO drifting −2.57 kHz/ns over the 16 ns before release, against the limit of 2 kHz/ns
(CICLA architecture, Verification). The transistor step counted right in every cycle and
corrected with the right sign, and the settling run held 70 locked cycles, but the drift
check gates locked_cycles, so the bench printed 0 and lock_transistors_typical failed. At
ss_hot the same run passed the check and gave 67 locked cycles.

The fixed-code run that the transistor run carries on from had 200 output periods (50 ns)
from the operating point, and the fixed-code drift over its second half was −47 kHz/ns. The
ring supply had not settled far enough by release at about 74 ns, because the drift decays
with a time constant of about 10 ns at tt, slower than the 5.6 ns seen in an earlier run.

The fixed-code run now has 300 output periods (75 ns), which at a 10 ns time constant leaves
about 0.2 kHz/ns at release. It adds about 10 CPU minutes a corner and has not been through a
whole run yet.
