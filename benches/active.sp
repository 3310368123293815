current from VDD, awake and settled
.include ../analog/thermo_top.spice
.include awake_fixture.inc
.include trim_static.inc
.param vdd=3.3 dvdd=1.2 code=16 tpreset=25u

.control
optran 1 1 1 100n 300u 0
save i(vvdd)
tran 0.2u 201u
rusage all
wrdata active.txt i(vvdd)
.endc
.end
