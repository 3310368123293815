.subckt chop_ota VDD VSS INP INN OUT PH1 PH1B PH2 PH2B IB PD_H PDB_H

* bias
XMB1 IB IB VDD VDD sg13_hv_pmos w=2u l=8u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMB2 IB IB VDD VDD sg13_hv_pmos w=2u l=8u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMT TAIL IB VDD VDD sg13_hv_pmos w=2u l=8u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ half the reference, 0.5 uA of tail
XML OUT IB VDD VDD sg13_hv_pmos w=2u l=8u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ second stage load, 0.5 uA

* input chopper
* INP reaches the pair on the side whose drain is the output in each phase, because the Miller stage inverts
XSI1 INP PH1 G2 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u $ small switches keep the injected charge near 0.1 fC
XSI2 INN PH1 G1 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XSI3 INP PH2 G1 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XSI4 INN PH2 G2 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u

* input pair
XM1 D1 G1 TAIL VDD sg13_hv_pmos w=1u l=10u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ W/L of 0.1 at 0.25 uA holds gm near 1 uS, so a 10 pF Miller capacitor sets 15 kHz
XM2 D2 G2 TAIL VDD sg13_hv_pmos w=1u l=10u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* chopped mirror load
XM3 D1 NG VSS VSS sg13_hv_nmos w=1u l=8u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM4 D2 NG VSS VSS sg13_hv_nmos w=1u l=8u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* output chopper
XSO1 D1 PH1 NG VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u $ M3 is the diode in PH1 and M4 in PH2, so the load's offset is chopped with the pair's
XSO2 D2 PH1 O1 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XSO3 D2 PH2 NG VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XSO4 D1 PH2 O1 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u

* miller stage
XM6A OUT O1 VSS VSS sg13_hv_nmos w=1u l=8u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ two units at 0.5 uA match the load's current density, so O1 rests near NG
XM6B OUT O1 VSS VSS sg13_hv_nmos w=1u l=8u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XCC OUT O1 cap_cmim w=60u l=60u $ 5.4 pF of Miller capacitance

* power-down levels
* Every gate is held, because the chopper opens all switches in power-down and floating gates would set the leakage
XPD1 IB PDB_H VDD VDD sg13_hv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XPD2 NG PD_H VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XPD3 O1 PD_H VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XPD4 OUT PDB_H VDD VDD sg13_hv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u $ the filter input rests at VDD with GATE
.ends chop_ota
