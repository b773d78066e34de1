# Bias settling close to 100 ns at ss_hot

With a 300 fF decoupling capacitor on pbias inside the DCO, the bias settled 91 ns after
the start of a 20 ns supply ramp at ss_hot (nbias within 2 %, pbias within 10 mV; scratch
run of the bias and DCO, band 16). The start-up kick lets go once nbias passes about
0.22 V, and pbias then slews at about 4 mV/ns on the loop's own 7 uA.

The decoupling capacitor is now 100 fF. The dco bench's start-up run gives 28 ns at
ff_cold, 40 ns at tt and 56 ns at ss_hot.
