VDD step of 0.3 V in 1 us and back, awake and settled
.include ../analog/thermo_top.spice
.include supply_moves.inc
.include awake_fixture.inc
.include trim_static.inc
.param vdd=3.3 dvdd=1.2 code=16

* VDD steps up where it stays within 3.6 V and down otherwise. The step comes at 122 us, a chopper period
* boundary where the settled benches end, and returns 104 us later, after its 100 us window; the run ends
* 104 us after the return.
.param step_height={vdd + 0.3 <= 3.6 + 1m ? 0.3 : -0.3} step_at=122u step_back=226u

* the first attempts run at a reltol of 1e-3 (benches/attempt.py, doc/run_times.md)
.options reltol=1e-3

.control
optran 1 1 1 100n 300u 0
.include awake_start.inc
save v(vtemp) v(vdd)
tran 0.2u 330u
rusage all
wrdata supply_step.txt v(vtemp) v(vdd)
.endc
.end
