loop amplifier offset: unchopped in the preset, then chopped with its filter
.include ../analog/thermo_top.spice
.include awake_fixture.inc
.include trim_static.inc
.param vdd=3.3 dvdd=1.2 code=16 tpreset=25u

* The preset runs the loop through the start-up bypass with the chopper held in PH1, so its operating point
* carries the unchopped offset. The chopped figure comes from the settled end of the run.
.control
optran 1 1 1 100n 300u 0
save v(xdut.vb) v(xdut.va)
tran 0.2u 201u
let error = v(xdut.vb) - v(xdut.va)
wrdata offset.txt error
.endc
.end
