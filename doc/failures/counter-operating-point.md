# Counter operating point did not converge

Every transient of the counter stopped in the operating point at tt, with gmin and
source stepping failing and every node at NaN. Three TSPC flops alone fail the same
way. With a clock held still, the TSPC output stage and the precharged node float,
and the BSIM-CMG model loaded through OSDI adds no conductance to hold them, so the
Newton iteration runs away.

Benches that contain the counter start the transient with `uic`, from every node at
zero and the supply on. The dynamic nodes then charge through their devices within
the first clock cycles, and the first reference cycles are not used. An `.option
rshunt` of 1 GΩ also converged but is a simulator-wide shunt on every node of the
deck, so it is not used.
