* supplies
VVDD VDD 0 {vdd}
VDVDD DVDD 0 {dvdd}

* power-down pin, falling at twake
VPD PDS 0 pwl(0 {dvdd} {twake} {dvdd} {twake+5n} 0)
RPD PDS PD 1k

* ADC input and reference buffer input
XCVTEMP VTEMP 0 cap_cmim w=57.7u l=57.7u
XCVBG VBG 0 cap_cmim w=25.8u l=25.8u

XDUT VDD DVDD 0 CLK_G SU_EN PD T0 T1 T2 T3 T4 VBG VTEMP thermo_analog

* power-down state as the starting point, because ngspice finds it from the level shifters alone only at some corners
.nodeset v(xdut.pd_h)={vdd} v(xdut.pdb_h)=0 v(xdut.ph1)=0 v(xdut.ph2)=0 v(xdut.ph1b)={vdd} v(xdut.ph2b)={vdd}
+ v(xdut.gate)={vdd} v(xdut.va)=0 v(xdut.vb)=0 v(xdut.vbe)=0 v(vbg)=0 v(vtemp)=0
