bandgap loop with its sample-and-hold filter: response to a small current step into VB
.include analog_fixture_blocks.inc
.param vdd=3.3 dvdd=1.2 code=16 tpreset=25u tstep=121u

* the first attempts run at a reltol of 1e-3 (benches/attempt.py, doc/run_times.md)
.options reltol=1e-3

* 50 nA into VB through 10 Mohm, about a 0.5 mV error step at the amplifier input
VSTEP STEPS 0 pwl(0 0 {tstep} 0 {tstep+10n} 0.5)
RSTEP STEPS VB 10meg

.control
optran 1 1 1 100n 300u 0
save v(vbg)
tran 0.2u 321u
rusage all
wrdata loopstep.txt v(vbg)
.endc
.end
