clkgen bench: two phases from a 125 kHz clock, then power-down
.param vdd=3.3 dvdd=1.2
.include ../analog/clkgen.spice
.options method=gear reltol=1e-4
.csparam v_low={0.1*vdd}
.csparam v_half={0.5*vdd}
.csparam v_high={0.9*vdd}

* supply
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 1

* clock and power-down through a driver's resistance
vclock clock 0 pulse(0 {vdd} 2u 2n 2n {4u-2n} 8u)
rclock clock clk 1k
vpd pd 0 pulse(0 {vdd} 20u 2n 2n 1 2)
rpd pd pd_h 1k

xdut vdd 0 clk ph1 ph1b ph2 ph2b pd_h clkgen
cph1 ph1 0 150f
cph1b ph1b 0 150f
cph2 ph2 0 150f
cph2b ph2b 0 150f

.control
save v(ph1) v(ph1b) v(ph2) v(ph2b) i(vvdd)
tran 1n 32u

* gaps in the second period, at 10 % of vdd
meas tran ph2_off when v(ph2)=v_low fall=2
meas tran ph1_on when v(ph1)=v_low rise=2
meas tran ph1_off when v(ph1)=v_low fall=2
meas tran ph2_on when v(ph2)=v_low rise=2
let nonoverlap_ns = 1e9 * min(ph1_on - ph2_off, ph2_on - ph1_off)

* 10-90 % edges
meas tran e1 trig v(ph1) val=v_low rise=2 targ v(ph1) val=v_high rise=2
meas tran e2 trig v(ph1) val=v_high fall=2 targ v(ph1) val=v_low fall=2
meas tran e3 trig v(ph1b) val=v_low rise=2 targ v(ph1b) val=v_high rise=2
meas tran e4 trig v(ph1b) val=v_high fall=2 targ v(ph1b) val=v_low fall=2
meas tran e5 trig v(ph2) val=v_low rise=2 targ v(ph2) val=v_high rise=2
meas tran e6 trig v(ph2) val=v_high fall=2 targ v(ph2) val=v_low fall=2
meas tran e7 trig v(ph2b) val=v_low rise=2 targ v(ph2b) val=v_high rise=2
meas tran e8 trig v(ph2b) val=v_high fall=2 targ v(ph2b) val=v_low fall=2
let edge_ns = 1e9 * max(max(max(e1, e2), max(e3, e4)), max(max(e5, e6), max(e7, e8)))

* phase against complement at half vdd
meas tran s1a when v(ph1)=v_half rise=2
meas tran s1b when v(ph1b)=v_half fall=2
meas tran s1c when v(ph1)=v_half fall=2
meas tran s1d when v(ph1b)=v_half rise=2
meas tran s2a when v(ph2)=v_half rise=2
meas tran s2b when v(ph2b)=v_half fall=2
meas tran s2c when v(ph2)=v_half fall=2
meas tran s2d when v(ph2b)=v_half rise=2
let skew_ns = 1e9 * max(max(abs(s1a - s1b), abs(s1c - s1d)), max(abs(s2a - s2b), abs(s2c - s2d)))

* power-down current over a whole clock period
meas tran i_pd avg i(vvdd) from=22u to=30u
let i_pd_na = 1e9 * abs(i_pd)

print nonoverlap_ns
print edge_ns
print skew_ns
print i_pd_na
rusage all
.endc
.end
