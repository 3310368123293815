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
XMN2A IB_OTA NBIAS MN2S1 VSS sg13_hv_nmos w=2u l=8u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ seven series units give 0.7 uA of the core's current to the loop amplifier
XMN2B MN2S1 NBIAS MN2S2 VSS sg13_hv_nmos w=2u l=8u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMN2C MN2S2 NBIAS MN2S3 VSS sg13_hv_nmos w=2u l=8u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMN2D MN2S3 NBIAS MN2S4 VSS sg13_hv_nmos w=2u l=8u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMN2E MN2S4 NBIAS MN2S5 VSS sg13_hv_nmos w=2u l=8u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMN2F MN2S5 NBIAS MN2S6 VSS sg13_hv_nmos w=2u l=8u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMN2G MN2S6 NBIAS VSS VSS sg13_hv_nmos w=2u l=8u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* floor reference
* A resistor from VDD sets about 1 uA whatever the core does, so the loop amplifier and the start-up
* detector work while the core is at zero or low current.
XMRS RTOP PD_H VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ opens the reference in power-down
XRF1 RTOP RF1 VSS rhigh w=0.5u l=73u $ eleven rhigh units of about 220 kohm, 2.4 Mohm for 1 uA at 3.3 V
XRF2 RF1 RF2 VSS rhigh w=0.5u l=73u
XRF3 RF2 RF3 VSS rhigh w=0.5u l=73u
XRF4 RF3 RF4 VSS rhigh w=0.5u l=73u
XRF5 RF4 RF5 VSS rhigh w=0.5u l=73u
XRF6 RF5 RF6 VSS rhigh w=0.5u l=73u
XRF7 RF6 RF7 VSS rhigh w=0.5u l=73u
XRF8 RF7 RF8 VSS rhigh w=0.5u l=73u
XRF9 RF8 RF9 VSS rhigh w=0.5u l=73u
XRF10 RF9 RF10 VSS rhigh w=0.5u l=73u
XRF11 RF10 NREF VSS rhigh w=0.5u l=73u
XMR0A NREF NREF VSS VSS sg13_hv_nmos w=2u l=8u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ four units, so each copy below takes a quarter of the resistor's current
XMR0B NREF NREF VSS VSS sg13_hv_nmos w=2u l=8u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMR0C NREF NREF VSS VSS sg13_hv_nmos w=2u l=8u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMR0D NREF NREF VSS VSS sg13_hv_nmos w=2u l=8u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMR1A IB_OTA NREF VSS VSS sg13_hv_nmos w=2u l=8u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ two units give a 0.5 uA floor, so the amplifier slews GATE down while the core is off
XMR1B IB_OTA NREF VSS VSS sg13_hv_nmos w=2u l=8u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* start-up
* The detector compares a copy of the core's current with a fixed sink and injects into VA while the
* copy is the smaller, which makes the loop amplifier pull GATE down by itself.
XMSC SENSE GATE VDD VDD sg13_hv_pmos w=2u l=8u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ a quarter of the 5 uA unit, 1.25 uA when the core runs
XMSK1 SENSE NREF VSS VSS sg13_hv_nmos w=2u l=8u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ two units sink about 0.5 uA, so the detector lets go at about 40 % of the core's current
XMSK2 SENSE NREF VSS VSS sg13_hv_nmos w=2u l=8u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMSI VA SENSE VDD VDD sg13_hv_pmos w=0.5u l=10u as=0.15p ad=0.15p ps=1.58u pd=1.58u $ weak source of a few uA, off once SENSE is within 0.2 V of VDD
XMSP SENSE PDB_H VDD VDD sg13_hv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u $ keeps the injection off in power-down

* power-down clamps
XMP1 GATE PDB_H VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ turns every mirror branch off
XMP2 VBG PD_H VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ holds VBG at ground
XMP3 NBIAS PD_H VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMP7 NREF PD_H VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMP4 VA PD_H VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u $ the diodes sit at 0 V, not at a floating zero-current point where the HBT model stalls
XMP5 VB PD_H VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XMP6 VBE PD_H VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
.ends bgr_bias
