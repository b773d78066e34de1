# PG swap run with a behavioural bias

The first swap run with the phase generator on transistors (tt, every other block
behavioural) never tracked: P read 0 or 511 in every cycle, the error stepped by 128 TDC
steps a cycle and the fine code swung between 0 and 255. The behavioural bias holds pbias and
nbias at 0 V, which the behavioural DCO and PG ignore, but the transistor PG rebuilds its
header bias from nbias, so its ring had no current and its phases did not run.

The PG swap now puts the bias on transistors together with the PG, as the DCO swap does.
