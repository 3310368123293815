.subckt clkgen VDD VSS CLK PH1 PH1B PH2 PH2B PD_H

* input
XMI1N CLKB CLK VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum gate on the level shifter output
XMI1P CLKB CLK VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* phase gates
* Each phase waits for the other's delayed copy to fall, and PD_H holds both low
XMG1N1 N1 CLKB VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ the PMOS stack is six times wider to balance three in series
XMG1N2 N1 DELAY2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMG1N3 N1 PD_H VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMG1P1 g1_1 CLKB VDD VDD sg13_hv_pmos w=3u l=0.45u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMG1P2 g1_2 DELAY2 g1_1 VDD sg13_hv_pmos w=3u l=0.45u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMG1P3 N1 PD_H g1_2 VDD sg13_hv_pmos w=3u l=0.45u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMG2N1 N2 CLK VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMG2N2 N2 DELAY1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMG2N3 N2 PD_H VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMG2P1 g2_1 CLK VDD VDD sg13_hv_pmos w=3u l=0.45u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMG2P2 g2_2 DELAY1 g2_1 VDD sg13_hv_pmos w=3u l=0.45u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMG2P3 N2 PD_H g2_2 VDD sg13_hv_pmos w=3u l=0.45u as=0.87p ad=0.87p ps=6.58u pd=6.58u

* drivers
XMD1AN PH1B N1 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ PH1B one stage ahead of PH1, so the pair switches within one inverter delay
XMD1AP PH1B N1 VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMD1BN PH1 PH1B VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMD1BP PH1 PH1B VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMD2AN PH2B N2 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMD2AP PH2B N2 VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMD2BN PH2 PH2B VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMD2BP PH2 PH2B VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* non-overlap delays
* Two inverters, each loaded with 0.86 pF, set about 12 ns at ff, 3.6 V, 85 C; the capacitors are MIM, so the gap moves only with the MOS current
XMT1AN TAP1 PH1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMT1AP TAP1 PH1 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XC1A TAP1 VSS cap_cmim w=24u l=24u
XMT1BN DELAY1 TAP1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMT1BP DELAY1 TAP1 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XC1B DELAY1 VSS cap_cmim w=24u l=24u
XMT2AN TAP2 PH2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMT2AP TAP2 PH2 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XC2A TAP2 VSS cap_cmim w=24u l=24u
XMT2BN DELAY2 TAP2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMT2BP DELAY2 TAP2 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XC2B DELAY2 VSS cap_cmim w=24u l=24u
.ends clkgen
