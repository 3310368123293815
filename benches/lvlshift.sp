lvlshift bench: 125 kHz clock from dvdd to vdd
.param vdd=3.3 dvdd=1.2
.include ../analog/lvlshift.spice
.options method=gear reltol=1e-4
.csparam vdd_half={vdd/2}
.csparam dvdd_half={dvdd/2}

* supplies
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 1
vdvdd dvdd_source 0 {dvdd}
rdvdd dvdd_source dvdd 1

* clock through the driving cell's resistance
vclock clock 0 pulse(0 {dvdd} 2u 2n 2n {4u-2n} 8u)
rclock clock in 1k

xdut dvdd vdd 0 in out outb lvlshift
cout out 0 50f
coutb outb 0 50f

.control
save v(in) v(out) i(vvdd)
tran 1n 20u

* crossings in the second period
let in_rise = -1
let in_fall = -1
let out_rise = -1
let out_fall = -1
meas tran in_rise when v(in)=dvdd_half rise=2
meas tran in_fall when v(in)=dvdd_half fall=2
meas tran out_rise when v(out)=vdd_half rise=2
meas tran out_fall when v(out)=vdd_half fall=2

* supply current with the input held
meas tran i_low avg i(vvdd) from=8u to=9.9u
meas tran i_high avg i(vvdd) from=12u to=13.9u

let flips = (out_rise gt 0) and (out_fall gt 0) and (in_rise gt 0) and (in_fall gt 0)
print flips
if flips
  let delay_ns = 1e9 * max(out_rise - in_rise, out_fall - in_fall)
  let duty_error_ns = 1e9 * abs((out_fall - out_rise) - (in_fall - in_rise))
  print delay_ns
  print duty_error_ns
end
let i_static_na = 1e9 * max(abs(i_low), abs(i_high))
print i_static_na
rusage all
.endc
.end
