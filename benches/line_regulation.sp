VTEMP and VBG against VDD from 2.7 to 3.6 V, the loop held in each chopper phase with the bypass closed
.include ../analog/thermo_top.spice
.include supplies.inc
.include awake_fixture.inc
.include trim_static.inc
.param vdd=3.3 dvdd=1.2 code=16

* Each point is two operating points of the awake fixture, held in one phase and then the other, whose mean
* is the chopped loop's balance (awake_start.inc); the corner's temperature and process stay.
.control
optran 1 1 1 100n 300u 0
* A reset restores the header's temperature, so the corner's is kept and set again after each.
set line_temp = $temp
set appendwrite
set wr_singlescale
foreach supply 2.7 2.8 2.9 3.0 3.1 3.2 3.3 3.4 3.5 3.6
  foreach held 1 0
    alterparam vdd = $supply
    alterparam phase = $held
    reset
    set temp = $line_temp
    op
    let supply_point = $supply
    let phase_point = $held
    let vtemp_point = v(vtemp)
    let vbg_point = v(vbg)
    wrdata line_regulation.txt supply_point phase_point vtemp_point vbg_point
  end
end
.endc
.end
