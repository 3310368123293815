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
XM1 D1 FB TAIL VDD sg13_hv_pmos w=2u l=8u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ W/L of 0.25 keeps gm near 10 uS, so 1 pF sets a 1.5 MHz unity gain
XM2 D2 VREF TAIL VDD sg13_hv_pmos w=2u l=8u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* mirror load
XM3 D1 D1 VSS VSS sg13_hv_nmos w=2u l=4u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM4 D2 D1 VSS VSS sg13_hv_nmos w=2u l=4u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* output stage
XM6A OUT D2 VSS VSS sg13_hv_nmos w=2u l=4u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ eight units at the load's density, so D2 rests near D1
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
XRF1 FB RF1 VSS rhigh w=1u l=73u $ Rf, G units of the same rhigh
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
XCF FB VTEMP cap_cmim w=7u l=7u $ lead capacitor across Rf, the kit's smallest MIM
.ends vtemp_amp
