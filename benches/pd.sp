whole macro held in power-down with the chopper clock running
.include ../analog/thermo_top.spice
.include ../analog/seq.spice
.include fixture.inc
.include trim_static.inc
.param vdd=3.6 dvdd=1.32 code=16 twake=1

.control
save i(vvdd) i(vdvdd) v(vbg) v(vtemp) v(ready)
tran 0.1u 65u
wrdata pd.txt i(vvdd) i(vdvdd) v(vbg) v(vtemp) v(ready)
rusage all
.endc
.end
