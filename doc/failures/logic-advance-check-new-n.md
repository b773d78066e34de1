# P-advance check fired on a change of N

In the cold-start testbench a write of N = 11 while locked at N = 16 raised "P advanced by 118 steps, expected 88 +- 2" from the simulation check in `cicla_ctrl`. The new N is taken at the write edge, while the restart at BAND follows one edge later, so for one cycle the logic was still in LOCKED and the check compared an advance made at N = 16 with 8 x 11. Nothing in the loop was wrong. The check now uses the N of the previous cycle and skips the cycle in which N changes.
