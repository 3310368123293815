.include supplies.inc

* chopper clock from the chip
VCLK CLKS 0 pulse(0 {dvdd} 1u 2.5n 2.5n {4u-2.5n} 8u)
RCLK CLKS CLK 1k

* power-down pin, falling at twake
VPD PDS 0 pwl(0 {dvdd} {twake} {dvdd} {twake+5n} 0)
RPD PDS PD 1k

* ADC input, reference buffer input and the logic that reads READY
XCVTEMP VTEMP 0 cap_cmim w=57.7u l=57.7u
XCVBG VBG 0 cap_cmim w=25.8u l=25.8u
XREAD READY_BUF READY DVDD 0 sg13g2_buf_1

XDUT VDD DVDD 0 CLK PD T0 T1 T2 T3 T4 VBG VTEMP READY thermo_top

* power-down state as the starting point, because ngspice finds it from the level shifters alone only at some corners
.nodeset v(xdut.xanalog.pd_h)={vdd} v(xdut.xanalog.pdb_h)=0 v(xdut.xanalog.ph1)=0 v(xdut.xanalog.ph2)=0
+ v(xdut.xanalog.ph1b)={vdd} v(xdut.xanalog.ph2b)={vdd} v(xdut.xanalog.gate)={vdd} v(xdut.xanalog.va)=0
+ v(xdut.xanalog.vb)=0 v(xdut.xanalog.vbe)=0 v(vbg)=0 v(vtemp)=0
