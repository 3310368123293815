.subckt bgr_bias VDD VSS GATE VA VB VBG VBE IB_OTA IB_VT PD_H PDB_H

* core mirror
XMA VA GATE VDD VDD sg13_hv_pmos w=8u l=8u as=2.32p ad=2.32p ps=16.58u pd=16.58u $ W/L of 1 at 5 uA gives 1.25 V of gate drive and 64 um2 for matching
XMB VB GATE VDD VDD sg13_hv_pmos w=8u l=8u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMC1 VBG GATE VDD VDD sg13_hv_pmos w=8u l=8u as=2.32p ad=2.32p ps=16.58u pd=16.58u $ four units give 20 uA into R2, Q3 and the trim string
XMC2 VBG GATE VDD VDD sg13_hv_pmos w=8u l=8u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMC3 VBG GATE VDD VDD sg13_hv_pmos w=8u l=8u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMC4 VBG GATE VDD VDD sg13_hv_pmos w=8u l=8u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMD1 VBE GATE VDD VDD sg13_hv_pmos w=8u l=8u as=2.32p ad=2.32p ps=16.58u pd=16.58u $ six units give Q4 30 uA, so Rin takes at most 2 % of it
XMD2 VBE GATE VDD VDD sg13_hv_pmos w=8u l=8u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMD3 VBE GATE VDD VDD sg13_hv_pmos w=8u l=8u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMD4 VBE GATE VDD VDD sg13_hv_pmos w=8u l=8u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMD5 VBE GATE VDD VDD sg13_hv_pmos w=8u l=8u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMD6 VBE GATE VDD VDD sg13_hv_pmos w=8u l=8u as=2.32p ad=2.32p ps=16.58u pd=16.58u

* bias for the amplifiers
XME NBIAS GATE VDD VDD sg13_hv_pmos w=8u l=8u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMN0 NBIAS NBIAS VSS VSS sg13_hv_nmos w=2u l=8u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ long l so the sinks below copy 5 uA at a small drain voltage spread
XMN1 IB_VT NBIAS VSS VSS sg13_hv_nmos w=2u l=8u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ 5 uA to the VTEMP stage
XMN2 IB_OTA NBIAS VSS VSS sg13_hv_nmos w=2u l=40u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ five times the length gives about 1 uA to the loop amplifier

* start-up
* The detector runs whenever the macro is awake, so the core has current before the first chopper edge
XMS1 DET PD_H VDD VDD sg13_hv_pmos w=0.5u l=40u as=0.15p ad=0.15p ps=1.58u pd=1.58u $ weak pull-up, under 1 uA once VBG is up
XMS2 DET VBG VSS VSS sg13_hv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ takes DET low once VBG is above about 0.6 V
XMS3 DET PD_H VSS VSS sg13_hv_nmos w=0.5u l=1u as=0.15p ad=0.15p ps=1.58u pd=1.58u $ holds DET low in power-down
XMS4 GATE DET VSS VSS sg13_hv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.58u pd=1.58u $ pulls GATE down while the core has no current

* power-down clamps
XMP1 GATE PDB_H VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ turns every mirror branch off
XMP2 VBG PD_H VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ holds VBG at ground
XMP3 NBIAS PD_H VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMP4 VA PD_H VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u $ the diodes sit at 0 V, not at a floating zero-current point where the HBT model stalls
XMP5 VB PD_H VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XMP6 VBE PD_H VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
.ends bgr_bias
