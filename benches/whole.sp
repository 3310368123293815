whole macro woken from power-down at code 16
.include ../analog/thermo_top.spice
.include seq_cosim.inc
.include fixture.inc
.include trim_static.inc
.param vdd=3.3 dvdd=1.2 code=16 twake=3.5u

* PD falls 2.5 us after a CLK edge, so VDD_OK rises just before the next one. That is the wake's earliest
* phase against CLK: the window closes soonest after PD, the worst case for both the window and READY.

* the first attempts run at a reltol of 1e-3 (benches/attempt.py, doc/run_times.md)
.options reltol=1e-3

.control
save v(vtemp) v(ready) v(vbg) v(xdut.xanalog.xota.o1) v(xdut.xanalog.ph1) i(vvdd) i(vdvdd)
tran 0.2u 345u
rusage all
wrdata whole.txt v(vtemp) v(ready) v(vbg) v(xdut.xanalog.xota.o1) v(xdut.xanalog.ph1) i(vvdd) i(vdvdd)
eprint xdut.xseq.gated_clock_bit xdut.xseq.startup_bit xdut.xseq.ready_bit > whole_logic.txt
.endc
.end
