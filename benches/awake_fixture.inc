* awake from the start, in the chopped state
* The decks first hold the loop in each chopper phase with the start-up bypass closed (awake_start.inc), and
* start the transient with the filter, the amplifier output and its Miller node at the mean of the two
* balances, halfway through a phase, so the loop has only its chopped residue of a few millivolts to settle.
* CLK is high for the fraction duty of its 8 us period, and its first edge comes at 2 us.
.param duty=0.5 phase=1 bypass=1 sense_held=1 gate_start={vdd-1.3} miller_start=0.88
VPD PD 0 0
VCLKG CLKGS 0 pwl(0 {phase*dvdd} 2u {phase*dvdd} {2u+2.5n} 0 {10u-8u*duty} 0 {10u-8u*duty+2.5n} {dvdd} 10u {dvdd} r=2u)
RCLKG CLKGS CLK_G 1k
VSUEN SUENS 0 {bypass*dvdd}
RSUEN SUENS SU_EN 1k

* ADC input and reference buffer input
XCVTEMP VTEMP 0 cap_cmim w=57.7u l=57.7u
XCVBG VBG 0 cap_cmim w=25.8u l=25.8u

XDUT VDD DVDD 0 CLK_G SU_EN PD T0 T1 T2 T3 T4 VBG VTEMP thermo_analog

* The detector is held off while the phases are held, because from the nodeset alone Newton can land on the
* start-up state with GATE near VDD and the injection on; the hold is exactly zero in the transient.
BSENSE xdut.xbias.sense 0 i={sense_held*1m}*(v(xdut.xbias.sense)-{vdd})
.nodeset v(xdut.pd_h)=0 v(xdut.pdb_h)={vdd} v(xdut.su_h)={vdd} v(xdut.sub_h)=0 v(xdut.ph1)={vdd} v(xdut.ph1b)=0
+ v(xdut.ph2)=0 v(xdut.ph2b)={vdd} v(xdut.gate)={vdd-1.3} v(xdut.loop)={vdd-1.3} v(xdut.xlpf.hold)={vdd-1.3}
+ v(xdut.va)=0.7 v(xdut.vb)=0.7 v(xdut.vbe)=0.7 v(vbg)=1.07 v(vtemp)=1.2 v(xdut.vref)=0.77
+ v(xdut.xota.o1)=0.88 v(xdut.xota.d1)=0.87 v(xdut.xota.d2)=0.88 v(xdut.xota.ng)=0.87
+ v(xdut.xbias.nref)=0.75 v(xdut.xbias.nbias)={vdd-1.4} v(xdut.ib_ota)={vdd-1.1} v(xdut.ib_vt)={vdd-1.3}
* Where Newton, gmin and source stepping all fail, the decks' optran of 300 us lets the circuit find its state.
.ic v(xdut.xbias.sense)={vdd} v(xdut.gate)={gate_start} v(xdut.loop)={gate_start} v(xdut.xlpf.hold)={gate_start}
+ v(xdut.xota.o1)={miller_start}
