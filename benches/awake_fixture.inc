.include supplies.inc

* awake from the start, with the loop closed through the start-up bypass and the chopper held in PH1
* The operating point of that state is the wake preset, so the chopped loop only has to settle its last millivolts.
* CLK is high for the fraction duty of its 8 us period
.param duty=0.5
VPD PD 0 0
VCLKG CLKGS 0 pwl(0 {dvdd} 1u {dvdd} {1u+2.5n} 0 {9u-8u*duty} 0 {9u-8u*duty+2.5n} {dvdd} 9u {dvdd} r=1u)
RCLKG CLKGS CLK_G 1k
VSUEN SUENS 0 pwl(0 {dvdd} {tpreset} {dvdd} {tpreset+2.5n} 0)
RSUEN SUENS SU_EN 1k

* ADC input and reference buffer input
XCVTEMP VTEMP 0 cap_cmim w=57.7u l=57.7u
XCVBG VBG 0 cap_cmim w=25.8u l=25.8u

XDUT VDD DVDD 0 CLK_G SU_EN PD T0 T1 T2 T3 T4 VBG VTEMP thermo_analog

.nodeset v(xdut.pd_h)=0 v(xdut.pdb_h)={vdd} v(xdut.su_h)={vdd} v(xdut.sub_h)=0 v(xdut.ph1)={vdd} v(xdut.ph1b)=0
+ v(xdut.ph2)=0 v(xdut.ph2b)={vdd} v(xdut.gate)={vdd-1.3} v(xdut.loop)={vdd-1.3} v(xdut.xlpf.hold)={vdd-1.3}
+ v(xdut.va)=0.7 v(xdut.vb)=0.7 v(xdut.vbe)=0.7 v(vbg)=1.07 v(vtemp)=1.2 v(xdut.vref)=0.77
+ v(xdut.xota.o1)=0.88 v(xdut.xota.d1)=0.87 v(xdut.xota.d2)=0.88 v(xdut.xota.ng)=0.87
+ v(xdut.xbias.nref)=0.75 v(xdut.xbias.nbias)={vdd-1.4} v(xdut.ib_ota)={vdd-1.1} v(xdut.ib_vt)={vdd-1.3}
* The detector is held off for the operating point, because from the nodeset alone Newton can land on
* the start-up state with GATE near VDD and the injection on. Where Newton, gmin and source stepping all
* fail, the decks' optran of 300 us lets the circuit start itself with the bypass closed, because the
* default 10 us leaves it in the start-up state.
.ic v(xdut.xbias.sense)={vdd}
