# Icarus rejects constant tables and inside

The first build of the gain index and the loop-gain calibration held their edge and mantissa tables as unpacked array localparams, and a simulation check in `cicla_ctrl` tested the state with `inside`. Verilator and Yosys took both, but Icarus stopped with "sorry: unpacked array parameters are not supported yet" and "sorry: inside expressions not supported yet", so the reset test could not run. The tables are now functions with a case statement, and the state test compares each state in turn.
