whole macro held in power-down with the chopper clock running
.include ../analog/thermo_top.spice
.include ../analog/seq.spice
.include fixture.inc
.include trim_static.inc
.param vdd=3.6 dvdd=1.32 code=16 twake=1

* 1 fF on every node carries ngspice over the CLK edges, which the sequencer's measure on DVDD sees under PD
* and which stopped the run at typ; it moves the current at fast by 0.3 nA.
.options cshunt=1e-15

.control
save i(vvdd) i(vdvdd) v(vbg) v(vtemp) v(ready)
tran 0.1u 65u
wrdata pd.txt i(vvdd) i(vdvdd) v(vbg) v(vtemp) v(ready)
rusage all
.endc
.end
