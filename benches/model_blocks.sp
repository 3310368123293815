model parameters from the blocks: the core over temperature, the trim string, the VTEMP stage and the VDD detector
.include model_loop.inc
.param vdd=3.3 dvdd=1.2
VPDH PD_H 0 0
VPDBH PDB_H 0 {vdd}

* VDD detector on its own supply, swept at the corner's temperature
VDETECT VDETECT 0 {vdd}
VPD PD 0 0
XDET VDETECT DVDD 0 PD OK downshift

.nodeset v(gate)={vdd-1.3} v(loop)={vdd-1.3} v(va)=0.7 v(vb)=0.7 v(vbe)=0.7 v(vbg)=1.07 v(vtemp)=1.2
* The detector is held off for the operating point, because from the nodeset alone Newton can land on
* the start-up state with GATE near VDD and the injection on.
.ic v(xbias.sense)={vdd}

.control
set num_threads=1
dc vdetect 1.5 3.6 0.01
wrdata model_detector.txt v(ok)

set temp = 27
dc vcode 0 31 1
wrdata model_codes.txt v(vbg) v(vref)
dc vbestep -5m 5m 1m
wrdata model_gain.txt v(vtemp) v(vbein) v(vref) v(vbe)
dc vrefstep -0.5 0.3 0.01
wrdata model_rails.txt v(vtemp)

* the core on either side of the loop's operating point over temperature
alter vos dc = -150u
dc temp -40 85 5
wrdata model_core_low.txt v(vb)-v(va) v(vbe) v(vbg)
alter vos dc = 150u
dc temp -40 85 5
wrdata model_core_high.txt v(vb)-v(va) v(vbe) v(vbg)
rusage all
.endc
.end
