.subckt vtemp_amp VDD VSS VREF VBE OUT VTEMP IB PD_H PDB_H

* bias
XMB IB IB VDD VDD sg13_hv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ takes 5 uA from the bias block
XMT1 TAIL IB VDD VDD sg13_hv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ 5 uA of tail
XML1 OUT IB VDD VDD sg13_hv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ four units source 20 uA, enough to slew 5 pF of ADC input
XML2 OUT IB VDD VDD sg13_hv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XML3 OUT IB VDD VDD sg13_hv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XML4 OUT IB VDD VDD sg13_hv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XPD1 IB PDB_H VDD VDD sg13_hv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u $ bias off in power-down
XPD2 D2 PD_H VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XMCL OUT PD_H VSS VSS sg13_hv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ holds VTEMP at ground in power-down

* input pair
* FB goes to the diode side, because the output stage inverts
XM1A P1S1 FB TAIL VDD sg13_hv_pmos w=8u l=8u as=2.32p ad=2.32p ps=16.58u pd=16.58u $ four 8/8 units in series: W/L of 0.25 keeps gm near 5.5 uS, 0.9 MHz with 1 pF, and 256 um2 give 0.6 mV of input sigma
XM1B P1S2 FB P1S1 VDD sg13_hv_pmos w=8u l=8u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XM1C P1S3 FB P1S2 VDD sg13_hv_pmos w=8u l=8u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XM1D D1 FB P1S3 VDD sg13_hv_pmos w=8u l=8u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XM2A P2S1 VREF TAIL VDD sg13_hv_pmos w=8u l=8u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XM2B P2S2 VREF P2S1 VDD sg13_hv_pmos w=8u l=8u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XM2C P2S3 VREF P2S2 VDD sg13_hv_pmos w=8u l=8u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XM2D D2 VREF P2S3 VDD sg13_hv_pmos w=8u l=8u as=2.32p ad=2.32p ps=16.58u pd=16.58u

* mirror load
* The load has more area than the pair, because its threshold mismatch reaches the input multiplied by its gm over
* the pair's, about 2.6.
XM3A N3S1 D1 VSS VSS sg13_hv_nmos w=14u l=7u as=4.06p ad=4.06p ps=28.58u pd=28.58u $ four 14/7 units in series: W/L of 0.5 on 392 um2 give 1.4 mV of input sigma
XM3B N3S2 D1 N3S1 VSS sg13_hv_nmos w=14u l=7u as=4.06p ad=4.06p ps=28.58u pd=28.58u
XM3C N3S3 D1 N3S2 VSS sg13_hv_nmos w=14u l=7u as=4.06p ad=4.06p ps=28.58u pd=28.58u
XM3D D1 D1 N3S3 VSS sg13_hv_nmos w=14u l=7u as=4.06p ad=4.06p ps=28.58u pd=28.58u
XM4A N4S1 D1 VSS VSS sg13_hv_nmos w=14u l=7u as=4.06p ad=4.06p ps=28.58u pd=28.58u
XM4B N4S2 D1 N4S1 VSS sg13_hv_nmos w=14u l=7u as=4.06p ad=4.06p ps=28.58u pd=28.58u
XM4C N4S3 D1 N4S2 VSS sg13_hv_nmos w=14u l=7u as=4.06p ad=4.06p ps=28.58u pd=28.58u
XM4D D2 D1 N4S3 VSS sg13_hv_nmos w=14u l=7u as=4.06p ad=4.06p ps=28.58u pd=28.58u

* output stage
XM6A OUT D2 VSS VSS sg13_hv_nmos w=2u l=4u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ eight units at the load's W/L of 0.5 and 2.5 uA each, so D2 rests within 30 mV of D1
XM6B OUT D2 VSS VSS sg13_hv_nmos w=2u l=4u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM6C OUT D2 VSS VSS sg13_hv_nmos w=2u l=4u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM6D OUT D2 VSS VSS sg13_hv_nmos w=2u l=4u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM6E OUT D2 VSS VSS sg13_hv_nmos w=2u l=4u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM6F OUT D2 VSS VSS sg13_hv_nmos w=2u l=4u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM6G OUT D2 VSS VSS sg13_hv_nmos w=2u l=4u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM6H OUT D2 VSS VSS sg13_hv_nmos w=2u l=4u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XRZ D2 CZ VSS rppd w=1u l=20u $ nulling resistor, about 5 kohm
XCC CZ OUT cap_cmim w=26u l=26u $ 1 pF

* feedback network
* OUT and VTEMP are joined at the top, and kept apart here so that a bench can break the loop
XRIN VBE RIN1 VSS rhigh w=1u l=73u $ Rin, two units of about 100 kohm
XRIN2 RIN1 FB VSS rhigh w=1u l=73u
XRF1 FB RF1 VSS rhigh w=1u l=73u $ Rf, 22 units of the same rhigh, so G = 22 / 2 = 11
XRF2 RF1 RF2 VSS rhigh w=1u l=73u
XRF3 RF2 RF3 VSS rhigh w=1u l=73u
XRF4 RF3 RF4 VSS rhigh w=1u l=73u
XRF5 RF4 RF5 VSS rhigh w=1u l=73u
XRF6 RF5 RF6 VSS rhigh w=1u l=73u
XRF7 RF6 RF7 VSS rhigh w=1u l=73u
XRF8 RF7 RF8 VSS rhigh w=1u l=73u
XRF9 RF8 RF9 VSS rhigh w=1u l=73u
XRF10 RF9 RF10 VSS rhigh w=1u l=73u
XRF11 RF10 RF11 VSS rhigh w=1u l=73u
XRF12 RF11 RF12 VSS rhigh w=1u l=73u
XRF13 RF12 RF13 VSS rhigh w=1u l=73u
XRF14 RF13 RF14 VSS rhigh w=1u l=73u
XRF15 RF14 RF15 VSS rhigh w=1u l=73u
XRF16 RF15 RF16 VSS rhigh w=1u l=73u
XRF17 RF16 RF17 VSS rhigh w=1u l=73u
XRF18 RF17 RF18 VSS rhigh w=1u l=73u
XRF19 RF18 RF19 VSS rhigh w=1u l=73u
XRF20 RF19 RF20 VSS rhigh w=1u l=73u
XRF21 RF20 RF21 VSS rhigh w=1u l=73u
XRF22 RF21 VTEMP VSS rhigh w=1u l=73u
XCF FB VTEMP cap_cmim w=10u l=10u $ lead capacitor across Rf, 0.15 pF against the pair's 1 pF at FB
.ends vtemp_amp
