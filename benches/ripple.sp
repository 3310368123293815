VTEMP ripple at the chopper frequency, settled
.include ../analog/thermo_top.spice
.include supplies.inc
.include awake_fixture.inc
.include trim_static.inc
.param vdd=3.3 dvdd=1.2 code=16

* The first attempts run at a reltol of 1e-3, which halves the timepoints of this deck and moved its figure by
* under a hundredth of its margin on the same seeds (doc/run_times.md); a run that stalls at both is repeated
* at the project's 1e-4.
.options reltol=1e-3

.control
optran 1 1 1 100n 300u 0
.include awake_start.inc
save v(vtemp) v(xdut.gate)
tran 0.2u 122u
rusage all
wrdata ripple.txt v(vtemp) v(xdut.gate)
.endc
.end
