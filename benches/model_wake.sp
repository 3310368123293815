model settling: the loop held unchopped, woken from power-down
.include model_loop.inc
.param vdd=3.3 dvdd=1.2 twake=5u
VPDH PD_H 0 pwl(0 {vdd} {twake} {vdd} {twake+5n} 0)
VPDBH PDB_H 0 pwl(0 0 {twake} 0 {twake+5n} {vdd})

* The run lasts 405 us because the unchopped loop at slow still moved 0.22 mV in its last periods at 305 us.
.control
set num_threads=1
save v(vtemp)
tran 0.5u 405u
wrdata model_wake.txt v(vtemp)
rusage all
.endc
.end
