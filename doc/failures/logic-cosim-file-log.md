# File output from the d_cosim library aborts ngspice

A wrapper that opened its per-cycle log with `$fopen` stopped ngspice with "free(): double free detected" and exit code 134 before the first log line, in a plain digital deck at no transistor corner. The ngspice Verilator shim frees the Verilator context at the end of setup, and file output goes through that context. `$display` does not, so the wrapper now prints its log lines with a `ctrl` prefix into ngspice's output, which `ngspice -b -o LOG` writes to LOG.
