* supplies through 1 ohm of grid, with 100 pF of decoupling each, as supplies.inc
* VDD's source carries a tone of peak tone_amplitude from tone_start and a step of step_height that rises in
* 1 us at step_at and returns in 1 us at step_back. A height and an amplitude of zero move nothing; the step's
* default times lie far past any run only because the PWL needs its times in order.
.param tone_amplitude=0 tone_frequency=10k tone_start=0 step_height=0 step_at=1 step_back=2
VVDD VDDS VDDT {vdd}
VTONE VDDT VDDP sin(0 {tone_amplitude} {tone_frequency} {tone_start})
VSTEP VDDP 0 pwl(0 0 {step_at} 0 {step_at+1u} {step_height} {step_back} {step_height} {step_back+1u} 0)
RVDD VDDS VDD 1
XCVDD VDD 0 cap_cmim w=260u l=260u
VDVDD DVDDS 0 {dvdd}
RDVDD DVDDS DVDD 1
XCDVDD DVDD 0 cap_cmim w=260u l=260u
