.include supplies.inc

* awake, starting from 25 us with the start-up bypass closed
VPD PD 0 0
VCLKG CLKGS 0 pwl(0 {dvdd} 1u {dvdd} {1u+2.5n} 0 5u 0 {5u+2.5n} {dvdd} 9u {dvdd} r=1u)
RCLKG CLKGS CLK_G 1k
VSUEN SUENS 0 pwl(0 {dvdd} {tpreset} {dvdd} {tpreset+2.5n} 0)
RSUEN SUENS SU_EN 1k
VT TS 0 {dvdd}
RT TS T 10k
VTB TBS 0 0
RTB TBS TB 10k

* the analog blocks as the top wires them, with VB brought out
XLPD DVDD VDD 0 PD PD_H PDB_H lvlshift
XLSU DVDD VDD 0 SU_EN SU_H SUB_H lvlshift
XLCK DVDD VDD 0 CLK_G CLK_H CLK_HB lvlshift
XLT DVDD VDD 0 T TH TBH lvlshift
XLTB DVDD VDD 0 TB THB TBHB lvlshift
XCG VDD 0 CLK_H PH1 PH1B PH2 PH2B PD_H clkgen
XCORE VA VB VBG VBE 0 bgr_core
XBIAS VDD 0 GATE VA VB VBG VBE IB_OTA IB_VT LOOP SUB_H PD_H PDB_H bgr_bias
XOTA VDD 0 VB VA LOOP PH1 PH1B PH2 PH2B IB_OTA PD_H PDB_H chop_ota
XLPF VDD 0 LOOP GATE PH1 PH1B PH2 PH2B SU_H SUB_H PD_H PDB_H sc_lpf
XTRIM VBG VREF THB THB THB THB TH TBHB TBHB TBHB TBHB TBH 0 trim_dac
XAMP VDD 0 VREF VBE VTEMP VTEMP IB_VT PD_H PDB_H vtemp_amp
XWGATE GATE VDD cparasitic c=150f
XCVTEMP VTEMP 0 cap_cmim w=57.7u l=57.7u
XCVBG VBG 0 cap_cmim w=25.8u l=25.8u

.nodeset v(pd_h)=0 v(pdb_h)={vdd} v(su_h)={vdd} v(sub_h)=0 v(ph1)={vdd} v(ph1b)=0 v(ph2)=0 v(ph2b)={vdd}
+ v(gate)={vdd-1.3} v(loop)={vdd-1.3} v(va)=0.7 v(vb)=0.7 v(vbe)=0.7 v(vbg)=1.07 v(vtemp)=1.2
* The detector is held off for the operating point, because from the nodeset alone Newton can land on
* the start-up state with GATE near VDD and the injection on.
.ic v(xbias.sense)={vdd}
