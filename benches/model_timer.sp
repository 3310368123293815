model parameter: the power-up timer on the logic supply, from PD falling
.include supplies.inc
VPD PD 0 pwl(0 {dvdd} 10u {dvdd} 10.002u 0)
XSW DVDD 0 PD VDDL CLK_G SU_EN READY POWER_UP logic_switch

* the sequencer's outputs, which the switch only clamps
RCLK_G CLK_G 0 1meg
RSU_EN SU_EN 0 1meg
RREADY READY 0 1meg

.control
set num_threads=1
tran 0.5u 400u
wrdata model_timer.txt v(power_up) v(pd)
rusage all
.endc
.end
