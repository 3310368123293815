VDD ripple of 50 mV pp at 10 kHz, awake and settled
.include ../analog/thermo_top.spice
.include supply_moves.inc
.include awake_fixture.inc
.include trim_static.inc
.param vdd=3.3 dvdd=1.2 code=16

* The tone starts at 122 us, a chopper period boundary where the settled benches end, and runs for two of its
* periods.
.param tone_amplitude=25m tone_frequency=10k tone_start=122u

* the first attempts run at a reltol of 1e-3 (benches/attempt.py, doc/run_times.md)
.options reltol=1e-3

.control
optran 1 1 1 100n 300u 0
.include awake_start.inc
save v(vtemp) v(vbg) v(xdut.gate) v(vdd)
tran 0.2u 322u
rusage all
wrdata supply_ripple.txt v(vtemp) v(vbg) v(xdut.gate) v(vdd)
.endc
.end
