downshift bench: supply ramps, then power-down
.param vdd=3.3 dvdd=1.2
.include ../analog/downshift.spice
.options method=gear reltol=1e-4
.csparam ok_half={dvdd/2}
.csparam vdd_floor=2.0
.csparam vdd_half={vdd/2}
.csparam dvdd_floor=0.85
.csparam delay_floor=2u

* vdd ramps in 10 us and in 1 ms, then stays up
vvdd vdd_source 0 pwl(0 0 5u 0 15u {vdd} 40u {vdd} 50u 0 60u 0 1060u {vdd})
rvdd vdd_source vdd 10

* dvdd up, then down and up again in 10 us and in 1 ms
vdvdd dvdd_source 0 pwl(0 {dvdd} 1100u {dvdd} 1110u 0 1130u 0 1140u {dvdd} 1180u {dvdd} 1190u 0 1200u 0 2200u {dvdd})
rdvdd dvdd_source dvdd 10

* power-down pulse from a logic driver
vpd pd_source 0 pwl(0 0 2250u 0 2250.002u {dvdd} 2400u {dvdd} 2400.002u 0)
rpd pd_source pd 1k

xdut vdd dvdd 0 pd ok downshift
cok ok 0 5f

.control
save v(vdd) v(dvdd) v(ok) v(xdut.dvdd_low) i(vvdd) i(vdvdd)
tran 0.1u 2430u 0 1u

* vdd ramp in 10 us
let t_a = -1
meas tran ok_before_a max v(ok) from=1u to=5u
meas tran t_a when v(ok)=ok_half rise=1 td=5u
meas tran vdd_a find v(vdd) at=$&t_a
let case_a = (t_a gt 5u) and (t_a lt 40u) and (vdd_a ge vdd_floor) and (ok_before_a lt ok_half)

* vdd ramp in 1 ms
let t_b = -1
meas tran ok_before_b max v(ok) from=55u to=60u
meas tran t_b when v(ok)=ok_half rise=1 td=60u
meas tran vdd_b find v(vdd) at=$&t_b
let case_b = (t_b gt 60u) and (t_b lt 1100u) and (vdd_b ge vdd_floor) and (ok_before_b lt ok_half)

* dvdd ramp in 10 us
let t_c = -1
meas tran t_c when v(ok)=ok_half rise=1 td=1130u
let t_c_early = t_c - 2u
let trip_c = -1
meas tran trip_c when v(xdut.dvdd_low)=vdd_half fall=1 td=1130u
meas tran dvdd_c find v(dvdd) at=$&t_c_early
let case_c = (t_c gt 1130u) and (t_c lt 1180u) and (dvdd_c ge dvdd_floor) and (trip_c gt 0) and (t_c - trip_c ge delay_floor)

* dvdd ramp in 1 ms
let t_d = -1
meas tran t_d when v(ok)=ok_half rise=1 td=1200u
let t_d_early = t_d - 2u
let trip_d = -1
meas tran trip_d when v(xdut.dvdd_low)=vdd_half fall=1 td=1200u
meas tran dvdd_d find v(dvdd) at=$&t_d_early
let case_d = (t_d gt 1200u) and (t_d lt 2250u) and (dvdd_d ge dvdd_floor) and (trip_d gt 0) and (t_d - trip_d ge delay_floor)

* power-down and release
* Releasing PD runs the timer again, so OK must wait at least its shortest delay, as after a DVDD ramp.
let t_e = -1
meas tran ok_in_pd max v(ok) from=2255u to=2400u
meas tran t_e when v(ok)=ok_half rise=1 td=2400u
let case_e = (t_e - 2400u ge delay_floor) and (t_e lt 2410u) and (ok_in_pd lt ok_half)

* currents while powered down and while on
meas tran i_vdd_pd avg i(vvdd) from=2300u to=2395u
meas tran i_dvdd_pd avg i(vdvdd) from=2300u to=2395u
meas tran i_vdd_on avg i(vvdd) from=2215u to=2245u
meas tran i_dvdd_on avg i(vdvdd) from=2215u to=2245u

let cases_ok = case_a + case_b + case_c + case_d + case_e
print cases_ok
let i_pd_na = -1e9 * (i_vdd_pd + i_dvdd_pd)
print i_pd_na
let i_on_ua = -1e6 * (i_vdd_on + i_dvdd_on)
print i_on_ua
if case_e
  let t_ok_us = 1e6 * (t_e - 2400u)
  print t_ok_us
end
rusage all
.endc
.end
