model settling: the loop held unchopped, woken from power-down
.include model_loop.inc
.param vdd=3.3 dvdd=1.2 twake=5u
VPDH PD_H 0 pwl(0 {vdd} {twake} {vdd} {twake+5n} 0)
VPDBH PDB_H 0 pwl(0 0 {twake} 0 {twake+5n} {vdd})

.control
set num_threads=1
save v(vtemp)
tran 0.5u 305u
wrdata model_wake.txt v(vtemp)
rusage all
.endc
.end
