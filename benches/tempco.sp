VTEMP over temperature at code 16
.include ../analog/thermo_top.spice
.include supplies.inc
.include awake_fixture.inc
.include trim_static.inc
.param vdd=3.3 dvdd=1.2 code=16

* the first attempts run at a reltol of 1e-3 (benches/attempt.py, doc/run_times.md)
.options reltol=1e-3

.control
optran 1 1 1 100n 300u 0
foreach t -40 0 27 55 85
  set temp = $t
.include awake_start.inc
  save v(vtemp)
  tran 0.2u 154u
  rusage all
  wrdata tempco_{$t}.txt v(vtemp)
  destroy all
end
.endc
.end
