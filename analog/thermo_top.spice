.subckt thermo_analog VDD DVDD VSS CLK_G SU_EN PD T0 T1 T2 T3 T4 VBG VTEMP

* level shifters
XLPD DVDD VDD VSS PD PD_H PDB_H lvlshift
XLSU DVDD VDD VSS SU_EN SU_H SUB_H lvlshift
XLCK DVDD VDD VSS CLK_G CLK_H CLK_HB lvlshift
XLT0 DVDD VDD VSS T0 TH0 TBH0 lvlshift
XLT1 DVDD VDD VSS T1 TH1 TBH1 lvlshift
XLT2 DVDD VDD VSS T2 TH2 TBH2 lvlshift
XLT3 DVDD VDD VSS T3 TH3 TBH3 lvlshift
XLT4 DVDD VDD VSS T4 TH4 TBH4 lvlshift

* chopper phases
XCG VDD VSS CLK_H PH1 PH1B PH2 PH2B PD_H clkgen

* bandgap loop
XCORE VA VB VBG VBE VSS bgr_core
XBIAS VDD VSS GATE VA VB VBG VBE IB_OTA IB_VT LOOP SUB_H PD_H PDB_H bgr_bias
XOTA VDD VSS VB VA LOOP PH1 PH1B PH2 PH2B IB_OTA PD_H PDB_H chop_ota
XLPF VDD VSS LOOP GATE PH1 PH1B PH2 PH2B SU_H SUB_H PD_H PDB_H sc_lpf

* temperature output
XTRIM VBG VREF TH0 TH1 TH2 TH3 TH4 TBH0 TBH1 TBH2 TBH3 TBH4 VSS trim_dac
XAMP VDD VSS VREF VBE VTEMP VTEMP IB_VT PD_H PDB_H vtemp_amp

* estimated wire loads
* VA, VB, VBG and VBE have none here, because the drawn core and amplifier bring their own extracted wiring.
XWGATE GATE VDD cparasitic c=150f
XWVREF VREF VSS cparasitic c=50f
XWVTEMP VTEMP VSS cparasitic c=150f
XWPH1 PH1 VSS cparasitic c=60f
XWPH1B PH1B VSS cparasitic c=60f
XWPH2 PH2 VSS cparasitic c=60f
XWPH2B PH2B VSS cparasitic c=60f
XWPD PD_H VSS cparasitic c=60f
.ends thermo_analog

.subckt thermo_top VDD DVDD VSS CLK PD T0 T1 T2 T3 T4 VBG VTEMP READY
XANALOG VDD DVDD VSS CLK_G SU_EN PD T0 T1 T2 T3 T4 VBG VTEMP thermo_analog
XDET VDD DVDD VSS PD VDD_OK downshift
XSEQ CLK PD VDD_OK CLK_G SU_EN READY DVDD VDDL VSS seq
XSW DVDD VSS PD VDDL CLK_G SU_EN READY logic_switch
XWCLK CLK_G VSS cparasitic c=40f
.ends thermo_top
