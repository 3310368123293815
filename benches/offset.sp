loop amplifier offset: held in one phase, then chopped with its filter
.include ../analog/thermo_top.spice
.include supplies.inc
.include awake_fixture.inc
.include trim_static.inc
.param vdd=3.3 dvdd=1.2 code=16

* The unchopped offset is VB - VA with the loop held in the first phase (awake_start.inc), and the chopped
* one comes from the settled end of the run.
* The first attempts run at a reltol of 1e-3, which cuts the Newton iterations of this deck by a third and
* moved its figure by under a thirtieth of its margin on the same seeds (doc/run_times.md); a run that stalls
* at both is repeated at the project's 1e-4.
.options reltol=1e-3

.control
optran 1 1 1 100n 300u 0
.include awake_start.inc
save v(xdut.vb) v(xdut.va)
tran 0.2u 122u
rusage all
let error = v(xdut.vb) - v(xdut.va)
wrdata offset.txt error
.endc
.end
