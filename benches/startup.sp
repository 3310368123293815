start-up of the whole macro: PD falling, VDD ramping with PD low, DVDD rising last, the core held at low current
.include ../analog/thermo_top.spice
.include seq_cosim.inc
.include trim_static.inc
.param vdd=3.3 dvdd=1.2 code=16 case=1 tramp=10u tpd=5u

* the first attempts run at a reltol of 1e-3 (benches/attempt.py, doc/run_times.md)
.options reltol=1e-3

* case 1 wakes from PD with both supplies up, case 2 ramps VDD over tramp with PD low, case 3 ramps DVDD
* in 10 us with VDD up and PD low, case 4 wakes from PD with GATE held at the core's low-current point,
* case 5 ramps VDD over tramp with PD falling at tpd, and case 6 ramps VDD and DVDD together over tramp
* with PD low
VVDD VDDS 0 pwl(0 {case==2 || case>=5 ? 0 : vdd} 5u {case==2 || case>=5 ? 0 : vdd} {5u+tramp} {vdd})
RVDD VDDS VDD 1
XCVDD VDD 0 cap_cmim w=260u l=260u
VDVDD DVDDS 0 pwl(0 {case==3 || case==6 ? 0 : dvdd} 5u {case==3 || case==6 ? 0 : dvdd} {case==6 ? 5u+tramp : 15u} {dvdd})
RDVDD DVDDS DVDD 1
XCDVDD DVDD 0 cap_cmim w=260u l=260u

* pins driven by logic on DVDD
* Each source is a unit waveform times the DVDD source, so a pin stays at 0 V while DVDD is absent.
VPDSHAPE PD_SHAPE 0 pwl(0 {case==1 || case==4 || case==5 ? 1 : 0} {case==5 ? tpd : 5u} {case==1 || case==4 || case==5 ? 1 : 0} {case==5 ? tpd+5n : 5.005u} 0)
BPD PDS 0 v=v(PD_SHAPE)*v(DVDDS)
RPD PDS PD 1k
VCLKSHAPE CLK_SHAPE 0 pulse(0 1 1u 2.5n 2.5n {4u-2.5n} 8u)
BCLK CLKS 0 v=v(CLK_SHAPE)*v(DVDDS)
RCLK CLKS CLK 1k

XCVTEMP VTEMP 0 cap_cmim w=57.7u l=57.7u
XCVBG VBG 0 cap_cmim w=25.8u l=25.8u
XREAD READY_BUF READY DVDD 0 sg13g2_buf_1
XDUT VDD DVDD 0 CLK PD T0 T1 T2 T3 T4 VBG VTEMP READY thermo_top

* one case a run, because the Icarus sequencer can't be restarted by reset
.control
save v(vbg) v(ready) v(vtemp) v(xdut.xanalog.xota.o1)
tran 0.2u 900u
rusage all
wrdata startup.txt v(vbg) v(ready) v(vtemp) v(xdut.xanalog.xota.o1)
eprint xdut.xseq.gated_clock_bit xdut.xseq.startup_bit xdut.xseq.ready_bit > startup_logic.txt
.endc
.end
