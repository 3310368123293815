bgr_core: delta-VBE between Q1 of 32 devices at 20 uA and Q4 of eight at 0.625 uA
.include ../analog/bgr_core.spice

* 20 uA into Q1's 32 devices and 0.625 uA into Q4's eight: eight times the density ratio
IVA 0 VA 20u
IVBE 0 VBE 0.625u
XDUT VA VB VBG VBE 0 bgr_core

* kT/q ln 8 at the run's temperature, which the measured difference is divided by
BVT VT 0 v=8.617333e-5*(temper+273.15)*ln(8)

.control
set num_threads=1
op
let dvbe = v(va) - v(vbe)
let dvbe_mV = dvbe * 1000
let ratio = dvbe / v(vt)
let vbe_mV = v(va) * 1000
echo dvbe_mV = $&dvbe_mV
echo dvbe_ratio = $&ratio
echo vbe_q1_mV = $&vbe_mV
.endc
.end
