loop amplifier offset at the ends of the clock duty range, with a fixed input offset in place of a mismatch draw
.include ../analog/lvlshift.spice
.include ../analog/clkgen.spice
.include ../analog/bgr_core.spice
.include ../analog/bgr_bias.spice
.include ../analog/chop_ota.spice
.include ../analog/sc_lpf.spice
.include ../analog/trim_dac.spice
.include ../analog/vtemp_amp.spice
.include analog_fixture_blocks.inc
.param vdd=3.3 dvdd=1.2 code=16 tpreset=25u duty=0.5 input_offset=5m

* The residual follows the offset as Vos x (2 duty - 1), so the source carries the 3 sigma unchopped offset
* of the 30-seed offset run and no mismatch is drawn.
.control
save v(vb_amp) v(va)
tran 0.2u 201u
let error = v(vb_amp) - v(va)
wrdata offset.txt error
.endc
.end
