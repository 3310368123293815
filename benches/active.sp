current from VDD, awake and settled
.include ../analog/thermo_top.spice
.include supplies.inc
.include awake_fixture.inc
.include trim_static.inc
.param vdd=3.3 dvdd=1.2 code=16

* the first attempts run at a reltol of 1e-3 (benches/attempt.py, doc/run_times.md)
.options reltol=1e-3

.control
optran 1 1 1 100n 300u 0
.include awake_start.inc
save i(vvdd)
tran 0.2u 122u
rusage all
wrdata active.txt i(vvdd)
.endc
.end
