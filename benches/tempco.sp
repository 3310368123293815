VTEMP over temperature at code 16
.include ../analog/thermo_top.spice
.include awake_fixture.inc
.include trim_static.inc
.param vdd=3.3 dvdd=1.2 code=16 tpreset=25u

.control
optran 1 1 1 100n 300u 0
save v(vtemp)
foreach t -40 0 27 55 85
  set temp = $t
  tran 0.2u 201u
  rusage all
  wrdata tempco_{$t}.txt v(vtemp)
  destroy all
end
.endc
.end
