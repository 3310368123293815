seq power-down leakage from DVDD, fast corner

.lib cornerMOSlv.lib mos_ff
.include sg13g2_stdcell.spice
.include ../analog/seq.spice

.param dvdd = 1.32
.param period = 8u
.param edge = 2.5n
.temp 85

* Lower chgtol because with the default the time step collapses at clock edges once the flops switch.
.options method=gear reltol=1e-4 chgtol=1e-16

* sequencer
Xseq clk pd vdd_ok clk_g su_en ready dvdd 0 seq

* supply
Vdvdd dvdd_source 0 {dvdd}
Rdvdd dvdd_source dvdd 1

* PD held high, VDD present
Vpd pd_source 0 {dvdd}
Rpd pd_source pd 1k
Vvdd_ok vdd_ok_source 0 {dvdd}
Rvdd_ok vdd_ok_source vdd_ok 1k

* chopper clock, 125 kHz
Vclk clk_source 0 pulse(0 {dvdd} 1u {edge} {edge} {period/2-edge} {period})
Rclk clk_source clk 1k

.save i(Vdvdd) v(clk_g) v(ready)

.control
tran 10n 41u

* A window outside the run makes meas return zero without an error, so the run's end is checked first.
let t_end = time[length(time) - 1]
if t_end < 40.99u
  echo "error: transient stopped at $&t_end s"
  quit 1
end

* four whole periods after the first
meas tran i_dvdd avg i(Vdvdd) from=9u to=41u
meas tran clk_g_max max v(clk_g) from=9u to=41u
meas tran ready_max max v(ready) from=9u to=41u

let i_dvdd_pd_na = -i_dvdd * 1e9
let clk_g_pd_mv = clk_g_max * 1e3
let ready_pd_mv = ready_max * 1e3
echo "i_dvdd_pd_na = $&i_dvdd_pd_na"
echo "clk_g_pd_mv = $&clk_g_pd_mv"
echo "ready_pd_mv = $&ready_pd_mv"
.endc

.end
