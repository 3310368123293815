loop amplifier offset: unchopped in the preset, then chopped with its filter
.include ../analog/thermo_top.spice
.include awake_fixture.inc
.include trim_static.inc
.param vdd=3.3 dvdd=1.2 code=16 tpreset=25u

* The preset runs the loop through the start-up bypass with the chopper held in PH1, so its operating point
* carries the unchopped offset. The chopped figure comes from the settled end of the run.
* The first attempt runs at a reltol of 1e-3, which cuts the Newton iterations of this deck by a third and
* moved its figure by under a thirtieth of its margin on the same seeds (doc/run_times.md); a run that stalls
* is repeated at the project's 1e-4.
.options reltol=1e-3

.control
optran 1 1 1 100n 300u 0
save v(xdut.vb) v(xdut.va)
tran 0.2u 201u
rusage all
let error = v(xdut.vb) - v(xdut.va)
wrdata offset.txt error
.endc
.end
