VTEMP stage loop gain with its feedback network and the ADC load
.include ../analog/bgr_core.spice
.include ../analog/bgr_bias.spice
.include ../analog/chop_ota.spice
.include ../analog/sc_lpf.spice
.include ../analog/trim_dac.spice
.include ../analog/vtemp_amp.spice
.param vdd=3.3 dvdd=1.2

* supplies and static controls: awake, start-up bypass closed, chopper frozen in PH1, code 16
.include supplies.inc
VPDH PD_H 0 0
VPDBH PDB_H 0 {vdd}
VSUH SU_H 0 {vdd}
VSUBH SUB_H 0 0
VPH1 PH1 0 {vdd}
VPH1B PH1B 0 0
VPH2 PH2 0 0
VPH2B PH2B 0 {vdd}
VTH TH 0 {vdd}
VTL TL 0 0

* the loop through the start-up bypass holds the bias, so the operating point is well defined
XCORE VA VB VBG VBE 0 bgr_core
XBIAS VDD 0 GATE VA VB VBG VBE IB_OTA IB_VT LOOP SUB_H PD_H PDB_H bgr_bias
XOTA VDD 0 VB VA LOOP PH1 PH1B PH2 PH2B IB_OTA PD_H PDB_H chop_ota
XLPF VDD 0 LOOP GATE PH1 PH1B PH2 PH2B SU_H SUB_H PD_H PDB_H sc_lpf
XTRIM VBG VREF TL TL TL TL TH TH TH TH TH TL 0 trim_dac
XCVBG VBG 0 cap_cmim w=25.8u l=25.8u

* stage under test, its loop broken between the amplifier output and the feedback node
XAMP VDD 0 VREF VBE OUT VTEMP IB_VT PD_H PDB_H vtemp_amp
VPROBE OUT VTEMP dc 0 ac 1
IPROBE 0 OUT dc 0 ac 0
XCVTEMP VTEMP 0 cap_cmim w=57.7u l=57.7u
XWVTEMP VTEMP 0 cparasitic c=150f

.nodeset v(gate)={vdd-1.3}

* Tian's two injections give the loop gain without opening the loop at DC
.control
ac dec 40 10 100meg
let vv = v(out)
let iv = i(vprobe)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 10 100meg
let vi = v(out)
let ii = i(vprobe)
let loopgain = -1/(1 - 1/(2*(ac1.iv*vi - ac1.vv*ii) + ac1.vv + ii))
let magnitude = vdb(loopgain)
let phase = 180/pi*cph(loopgain)
meas ac dc_gain_db find magnitude at=10
meas ac crossover_hz when magnitude=0 fall=1
meas ac phase_at_crossover find phase when magnitude=0 fall=1
let pm = 180 + phase_at_crossover
echo phase_margin_deg = $&pm
rusage all
.endc
.end
