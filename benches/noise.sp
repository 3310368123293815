VTEMP noise of the bandgap loop and the VTEMP stage held unchopped, code 16
.include model_loop.inc
.param vdd=3.3 dvdd=1.2
VPDH PD_H 0 0
VPDBH PDB_H 0 {vdd}

* noise input, unconnected
VINPUT INPUT 0 dc 0 ac 1
RINPUT INPUT 0 1k

* The detector is held off by a nodeset too, because the noise analysis solves its own operating point and
* from the loop's nodeset alone Newton can land on the start-up state with GATE near VDD.
.nodeset v(gate)={vdd-1.3} v(loop)={vdd-1.3} v(va)=0.7 v(vb)=0.7 v(vbe)=0.7 v(vbg)=1.07 v(vtemp)=1.2
.nodeset v(xbias.sense)={vdd}

.control
set num_threads=1
op
print v(vtemp) v(vbg)

* The amplifier is not chopped here, so its flicker noise counts in full below the chopper frequency and
* the low band overstates what the running macro shows.
noise v(vtemp) vinput dec 20 10 100k
setplot noise2
let vtemp_noise_uV = onoise_total * 1e6
print vtemp_noise_uV
setplot noise1
let vtemp_density_10_nV = onoise_spectrum[0] * 1e9
let vtemp_density_1k_nV = onoise_spectrum[40] * 1e9
let vtemp_density_100k_nV = onoise_spectrum[80] * 1e9
print frequency[0] frequency[40] frequency[80]
print vtemp_density_10_nV vtemp_density_1k_nV vtemp_density_100k_nV

* white part alone
noise v(vtemp) vinput dec 20 1k 100k
setplot noise4
let vtemp_noise_white_uV = onoise_total * 1e6
print vtemp_noise_white_uV
.endc
.end
