.include supplies.inc

* awake, start-up bypass closed and chopper held in PH1, so the loop amplifier runs unchopped
VSUH SU_H 0 {vdd}
VSUBH SUB_H 0 0
VPH1 PH1 0 {vdd}
VPH1B PH1B 0 0
VPH2 PH2 0 0
VPH2B PH2B 0 {vdd}

* one swept source sets the code, five bits decoded from it at the level shifters' swing
VCODE CODE 0 16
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

* bandgap loop
* VOS sits in series with the amplifier's input, so that the core can be set to any input offset of the loop.
XCORE VA VB VBG VBE 0 bgr_core
XBIAS VDD 0 GATE VA VB VBG VBE IB_OTA IB_VT LOOP SUB_H PD_H PDB_H bgr_bias
VOS VB VBO 0
XOTA VDD 0 VBO VA LOOP PH1 PH1B PH2 PH2B IB_OTA PD_H PDB_H chop_ota
XLPF VDD 0 LOOP GATE PH1 PH1B PH2 PH2B SU_H SUB_H PD_H PDB_H sc_lpf
XWGATE GATE VDD cparasitic c=150f

* trim string and VTEMP stage
* VREFSTEP and VBESTEP sit at the stage's inputs at 0 V, so a sweep of either gives its gain.
XTRIM VBG VREF T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 0 trim_dac
XWVREF VREF 0 cparasitic c=50f
VREFSTEP VREF VREFIN 0
VBESTEP VBE VBEIN 0
XAMP VDD 0 VREFIN VBEIN VTEMP VTEMP IB_VT PD_H PDB_H vtemp_amp

* ADC input and reference buffer input
XCVTEMP VTEMP 0 cap_cmim w=57.7u l=57.7u
XCVBG VBG 0 cap_cmim w=25.8u l=25.8u
XWVTEMP VTEMP 0 cparasitic c=150f
