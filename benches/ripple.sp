VTEMP ripple at the chopper frequency, settled
.include ../analog/thermo_top.spice
.include awake_fixture.inc
.include trim_static.inc
.param vdd=3.3 dvdd=1.2 code=16 tpreset=25u

.control
optran 1 1 1 100n 300u 0
save v(vtemp) v(xdut.gate)
tran 0.2u 201u
wrdata ripple.txt v(vtemp) v(xdut.gate)
.endc
.end
