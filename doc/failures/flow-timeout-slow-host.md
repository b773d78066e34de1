# Flow past its 60-minute time-out on a slower machine

In the clean-clone CI run of commit 9c46ba3 (8 cores, Intel Xeon at 2.00 GHz), the flow
bench at tt had not finished when signoff stopped it at its 60-minute limit, so the flow
rows had no figure. The router was in its second pass. Its first pass had taken 22 CPU
minutes (23.9 minutes of wall time), where a netlist of the same size took 7.8 CPU minutes
a pass in build/flow/run3. That run used 645 CPU minutes in all, against 288.7 for the
clean-clone run of 5dd6ffd on the same code, and its logic tests took 313 s, against 2
minutes. So the machine ran two to three times slower per core than the earlier runs.

Cause: the flow ran on one thread (NUM_CORES = 1), so its wall time was its CPU time,
about 28 CPU minutes on the faster machines. On a machine two to three times slower that
is more than the 60-minute limit.

Fix: `flow/run.sh` now gives the flow four threads (NUM_CORES = 4). The detailed router,
which takes most of the time, splits each pass across them. The same configuration run on
two and on four threads on this machine gave the same final database, byte for byte (runs D
and F in the table below). The committed configuration on four threads (run A4) gave the
slack and violations of the one-thread flow in the clean-clone run of 5dd6ffd, and the same
2,096 violations after the router's first pass as the one-thread run of 9c46ba3. The
threads do not cut the CPU time, which the CI share counts, so `flow_cpu` stays pending. On
a 2-core machine the threads share the two cores.

Runs on this machine of commit 9c46ba3's flow configuration, with the settings below
changed on the make command line. D, F and G2 each ran beside other flow runs, so their CPU
minutes compare only roughly:

| run | threads | change | cells after synthesis | CPU minutes | wall minutes | setup slack, slow | hold slack, fast | violations |
|---|---|---|---|---|---|---|---|---|
| A4 | 4 | none (the committed configuration), run alone | 11,503 | 71.3 | 27.8 | +0.229 ns | +0.018 ns | 0 |
| D | 2 | ABC_AREA = 1 and yosys's own Brent–Kung carries in place of the flow's Kogge–Stone map | 10,388 | 67.8 | 42.7 | +0.172 ns | +0.015 ns | 0 |
| F | 4 | as D | 10,388 | 60.1 | 25.2 | +0.172 ns | +0.015 ns | 0 |
| G2 | 4 | ABC_AREA = 1 and SYNTH_OPERATIONS_ARGS = -booth | 10,045 | 61.7 | 24.3 | +0.214 ns | +0.016 ns | 0 |

The committed configuration gives 11,503 cells after synthesis. The smaller syntheses
cut the cells by 10 to 13 %, but not the router's CPU time by a clear margin on this
machine, so they were not adopted; the flow's CPU share still needs a smaller design.
