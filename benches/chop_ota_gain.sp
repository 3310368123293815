chop_ota: open-loop DC gain with the chopper held in phase 1
.include ../analog/chop_ota.spice

VVDD VDD 0 {vdd}
* about the 3.2 uA that bgr_bias gives the loop amplifier at typical, 2.6 to 4.0 uA over the corners
IIB IB 0 3.2u

* phases held: PH1 high and PH2 low, so INP drives M2 and M4 is the mirror's output side; powered up
VPH1 PH1 0 {vdd}
VPH1B PH1B 0 0
VPH2 PH2 0 0
VPH2B PH2B 0 {vdd}
VPD PD_H 0 0
VPDB PDB_H 0 {vdd}

* input at the loop's common mode, about one VBE
VCM CM 0 0.7
VIN INP CM dc 0 ac 1

* a buffered 1 Mohm and 1 F close the loop for the operating point only: above a microhertz it is open,
* and the buffer keeps the feedback from loading the high-impedance output
EFB FB 0 OUT 0 1
RFB FB INN 1Meg
CFB INN 0 1
CLOAD OUT 0 1p
XDUT VDD 0 INP INN OUT PH1 PH1B PH2 PH2B IB PD_H PDB_H chop_ota

.control
set num_threads=1
op
let out_dc = v(out)
echo out_dc_V = $&out_dc
ac dec 10 0.1 10meg
meas ac gain find vdb(out) at=1
meas ac unity when vdb(out)=0
let unity_khz = unity / 1000
echo gain_db = $&gain
echo unity_khz = $&unity_khz
.endc
.end
