* CICLA phase generator noise at the bias points of a cycle
.include header.spice
.include params.spice
.include cells.spice
.include probe.spice
.include codes.spice
.include pg_fixture.sp

* Set the solver tolerances as in the DCO bench
* KLU is never selected here, since it breaks .noise.
.options abstol=1e-9 rshunt=1e12

* Clamp sources, current sensors and the control loop come from run.spice
.include run.spice
.end
