.subckt sc_lpf VDD VSS IN OUT PH1 PH1B PH2 PH2B SU_H SUB_H PD_H PDB_H

* sample on PH1
XS1N IN PH1 HOLD VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS1P IN PH1B HOLD VDD sg13_hv_pmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ complementary gate, the node sits 1.1 to 1.6 V below VDD
XC1 VDD HOLD cap_cmim w=89.4u l=89.4u $ 12 pF, referred to VDD like GATE

* share on PH2
XS2N HOLD PH2 OUT VSS sg13_hv_nmos w=0.6u l=0.5u as=0.17p ad=0.17p ps=1.78u pd=1.78u
XS2P HOLD PH2B OUT VDD sg13_hv_pmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XD2N OUT PH2B OUT VSS sg13_hv_nmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.18u pd=1.18u $ half-size dummies take back the channel charge of the sharing switch
XD2P OUT PH2 OUT VDD sg13_hv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XC2 VDD OUT cap_cmim w=47u l=47u $ 3.3 pF and 3.0 pF of mirror gates give a memory z of 0.34, so the loop's roots sit near 0.59 a period

* start-up bypass
XSUN IN SU_H OUT VSS sg13_hv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ the loop runs in continuous time during the start-up window
XSUP IN SUB_H OUT VDD sg13_hv_pmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* power-down preset
XPH HOLD PDB_H VDD VDD sg13_hv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u $ the held sample starts at VDD with GATE and the amplifier output, so the first share moves nothing
.ends sc_lpf
