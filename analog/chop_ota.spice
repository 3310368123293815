.subckt chop_ota VDD VSS INP INN OUT PH1 PH1B PH2 PH2B IB PD_H PDB_H

* bias
XMB1 IB IB VDD VDD sg13_hv_pmos w=2u l=8u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMB2 IB IB VDD VDD sg13_hv_pmos w=2u l=8u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMT TAIL IB VDD VDD sg13_hv_pmos w=2u l=8u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ half the reference, 1.6 uA of tail at typ (1.3 at slow, 2.0 at fast)
XML OUT IB VDD VDD sg13_hv_pmos w=2u l=8u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ second stage load, the tail's current

* input chopper
* INP reaches the pair on the side whose drain is the output in each phase, because the Miller stage inverts
XSI1 INP PH1 G2 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u $ minimum switches inject about 2 fC each
XSI2 INN PH1 G1 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XSI3 INP PH2 G1 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XSI4 INN PH2 G2 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u

* input pair
* Each side is four series units, so the pair keeps the W/L of 0.1 with sixteen times the area of one 1/10 um device
XM1A D1 G1 M1S1 VDD sg13_hv_pmos w=4u l=10u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ 160 um2 a side brings the unchopped offset near 5 mV 3 sigma
XM1B M1S1 G1 M1S2 VDD sg13_hv_pmos w=4u l=10u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM1C M1S2 G1 M1S3 VDD sg13_hv_pmos w=4u l=10u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM1D M1S3 G1 TAIL VDD sg13_hv_pmos w=4u l=10u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM2A D2 G2 M2S1 VDD sg13_hv_pmos w=4u l=10u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM2B M2S1 G2 M2S2 VDD sg13_hv_pmos w=4u l=10u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM2C M2S2 G2 M2S3 VDD sg13_hv_pmos w=4u l=10u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM2D M2S3 G2 TAIL VDD sg13_hv_pmos w=4u l=10u as=1.16p ad=1.16p ps=8.58u pd=8.58u

* chopped mirror load
XM3A D1 NG M3S1 VSS sg13_hv_nmos w=4u l=8u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ four series units of 4/8 um keep the W/L of 1/8 with sixteen times the area
XM3B M3S1 NG M3S2 VSS sg13_hv_nmos w=4u l=8u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM3C M3S2 NG M3S3 VSS sg13_hv_nmos w=4u l=8u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM3D M3S3 NG VSS VSS sg13_hv_nmos w=4u l=8u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM4A D2 NG M4S1 VSS sg13_hv_nmos w=4u l=8u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM4B M4S1 NG M4S2 VSS sg13_hv_nmos w=4u l=8u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM4C M4S2 NG M4S3 VSS sg13_hv_nmos w=4u l=8u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM4D M4S3 NG VSS VSS sg13_hv_nmos w=4u l=8u as=1.16p ad=1.16p ps=8.58u pd=8.58u

* output chopper
XSO1 D1 PH1 NG VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u $ M3 is the diode in PH1 and M4 in PH2, so the load's offset is chopped with the pair's
XSO2 D2 PH1 O1 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XSO3 D2 PH2 NG VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XSO4 D1 PH2 O1 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u

* miller stage
XM6A OUT O1 VSS VSS sg13_hv_nmos w=1u l=8u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ two 1/8 um units carry twice the diode's current at twice its W/L, so O1 rests near NG at any bias
XM6B OUT O1 VSS VSS sg13_hv_nmos w=1u l=8u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XCC OUT O1 cap_cmim w=60u l=60u $ 5.4 pF of Miller capacitance

* power-down levels
* Every gate is held, because the chopper opens all switches in power-down and floating gates would set the leakage
XPD1 IB PDB_H VDD VDD sg13_hv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XPD2 NG PD_H VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XPD3 O1 PD_H VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XPD4 OUT PDB_H VDD VDD sg13_hv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u $ the filter input rests at VDD with GATE
.ends chop_ota
