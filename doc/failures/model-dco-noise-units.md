# Model DCO noise read per DCO cycle

The noise budget writes dco_sigma_ps_per_cycle as the jitter that the DCO's 1/f^2 noise
accumulates over one reference cycle. The model's DCO read it as the jitter of one DCO cycle
and scaled it by the square root of the DCO cycles in a reference cycle, which put 16 times
the noise power into the model at 4 GHz.

Fix: the model's DCO takes sigma over one reference cycle (white phase step sigma·f each
reference cycle, h0 = 2·sigma²·f_ref). The test parameter files were rescaled to keep the same
noise at N = 16 (0.12 to 0.48 ps, and 0.25 to 1.0 ps in the accumulating-noise case).
