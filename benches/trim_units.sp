trim string and selection tree over all 32 codes
.include ../analog/trim_dac.spice
.param vdd=3.3 dvdd=1.2 vbg=1.068

* VBG from the bandgap branch, about 20 uA through 2 kohm of R2 and Q3 seen from the string
VVBG VBGS 0 {vbg}
RVBG VBGS VBG 2k

* one swept source sets the code, five bits decoded from it at the level shifters' swing
VCODE CODE 0 0
BT0 T0 0 v={vdd}*(floor(v(code)+0.5)-2*floor((floor(v(code)+0.5))/2))
BT1 T1 0 v={vdd}*(floor((floor(v(code)+0.5))/2)-2*floor((floor(v(code)+0.5))/4))
BT2 T2 0 v={vdd}*(floor((floor(v(code)+0.5))/4)-2*floor((floor(v(code)+0.5))/8))
BT3 T3 0 v={vdd}*(floor((floor(v(code)+0.5))/8)-2*floor((floor(v(code)+0.5))/16))
BT4 T4 0 v={vdd}*floor((floor(v(code)+0.5))/16)
BTB0 TB0 0 v={vdd}-v(t0)
BTB1 TB1 0 v={vdd}-v(t1)
BTB2 TB2 0 v={vdd}-v(t2)
BTB3 TB3 0 v={vdd}-v(t3)
BTB4 TB4 0 v={vdd}-v(t4)

* the VTEMP stage's input
XDUT VBG VREF T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 0 trim_dac
XLOAD VREF 0 cparasitic c=50f

.control
dc vcode 0 31 1
let steps = v(vref)[1,31] - v(vref)[0,30]

* (1 + G) over the sensitivity turns volts at VREF into C at VTEMP, with G = 11 and 14.0 mV/C
let scale = 12 / 14.0e-3
let largest = vecmax(steps) * scale
let smallest = vecmin(steps) * scale
let span = (v(vref)[31] - v(vref)[0]) * scale
echo step_max_C = $&largest
echo step_min_C = $&smallest
echo span_C = $&span
rusage all
.endc
.end
