.subckt bgr_bias VDD VSS GATE VA VB VBG VBE IB_OTA IB_VT LOOP SUB_H PD_H PDB_H

* core mirror
XMA1 VA GATE VDD VDD sg13_hv_pmos w=8u l=8u as=2.32p ad=2.32p ps=16.58u pd=16.58u $ four units give Q1 20 uA, four times Q2's; W/L of 1 at 5 uA gives a VSG of about 1.28 V and 64 um2 for matching
XMA2 VA GATE VDD VDD sg13_hv_pmos w=8u l=8u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMA3 VA GATE VDD VDD sg13_hv_pmos w=8u l=8u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMA4 VA GATE VDD VDD sg13_hv_pmos w=8u l=8u as=2.32p ad=2.32p ps=16.58u pd=16.58u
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
XMN2A IB_OTA NBIAS MN2S VSS sg13_hv_nmos w=2u l=8u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ two series units give the loop amplifier 2.7 uA of the core's current at typ (2.3 at slow, 3.2 at fast), which holds its gain per period near the filter's critical value at slow
XMN2B MN2S NBIAS VSS VSS sg13_hv_nmos w=2u l=8u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* floor reference
* A resistor from VDD sets about 1 uA at typ (0.5 uA at slow, 1.7 uA at fast) whatever the core does, so the
* loop amplifier and the start-up detector work while the core is at zero or low current.
XMRS RTOP PD_H VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ opens the reference in power-down
XRF1 RTOP RF1 VSS rhigh w=0.5u l=73u $ eleven rhigh units of about 220 kohm, 2.4 Mohm for 1 uA at 3.3 V and typ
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
XMR1A IB_OTA NREF VSS VSS sg13_hv_nmos w=2u l=8u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ two units give a floor of 0.50 uA at typ (0.26 at slow, 0.85 at fast), so the amplifier slews GATE down while the core is off
XMR1B IB_OTA NREF VSS VSS sg13_hv_nmos w=2u l=8u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* start-up slew
* While the start-up window is open and the detector still injects, eight floor units raise the loop
* amplifier's bias, so its Miller node leaves VSS and GATE leaves VDD within a few periods instead of on the
* floor current alone. The output load mirrors half of the bias, so four units on the output take its extra
* current and the Miller stage carries the same current with and without the boost. The boost shifts the
* first stage's balance, so it ends with the detector's release, inside the window, and the continuous loop
* has settled without it before the sample-and-hold takes over; ended by the window, it kicked VBG by 27 mV
* at fast. It comes from the floor reference and not from the core, because a copy of the core's current
* on the output would hold GATE low once the core ran high.
XMBP1 BOOSTP SUB_H VDD VDD sg13_hv_pmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.58u pd=1.58u $ NOR of SUB_H and SENSE: long gates limit the crossing current while SENSE moves slowly
XMBP2 BOOST SENSE BOOSTP VDD sg13_hv_pmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XMBN1 BOOST SENSE VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XMBN2 BOOST SUB_H VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XMW1A IB_OTA BOOST MW1 VSS sg13_hv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMW1B MW1 NREF VSS VSS sg13_hv_nmos w=2u l=8u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMW2A IB_OTA BOOST MW2 VSS sg13_hv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMW2B MW2 NREF VSS VSS sg13_hv_nmos w=2u l=8u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMW3A IB_OTA BOOST MW3 VSS sg13_hv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMW3B MW3 NREF VSS VSS sg13_hv_nmos w=2u l=8u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMW4A IB_OTA BOOST MW4 VSS sg13_hv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMW4B MW4 NREF VSS VSS sg13_hv_nmos w=2u l=8u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMW5A IB_OTA BOOST MW5 VSS sg13_hv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMW5B MW5 NREF VSS VSS sg13_hv_nmos w=2u l=8u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMW6A IB_OTA BOOST MW6 VSS sg13_hv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMW6B MW6 NREF VSS VSS sg13_hv_nmos w=2u l=8u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMW7A IB_OTA BOOST MW7 VSS sg13_hv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMW7B MW7 NREF VSS VSS sg13_hv_nmos w=2u l=8u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMW8A IB_OTA BOOST MW8 VSS sg13_hv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMW8B MW8 NREF VSS VSS sg13_hv_nmos w=2u l=8u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMK1A LOOP BOOST MK1 VSS sg13_hv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMK1B MK1 NREF VSS VSS sg13_hv_nmos w=2u l=8u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMK2A LOOP BOOST MK2 VSS sg13_hv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMK2B MK2 NREF VSS VSS sg13_hv_nmos w=2u l=8u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMK3A LOOP BOOST MK3 VSS sg13_hv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMK3B MK3 NREF VSS VSS sg13_hv_nmos w=2u l=8u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMK4A LOOP BOOST MK4 VSS sg13_hv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMK4B MK4 NREF VSS VSS sg13_hv_nmos w=2u l=8u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* start-up
* The detector compares a copy of the core's current with a fixed sink and injects into VA while the
* copy is the smaller, which makes the loop amplifier pull GATE down by itself.
XMSC SENSE GATE VDD VDD sg13_hv_pmos w=2u l=8u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ a quarter of the mirror unit, 1.1 to 1.6 uA over the corners when the core runs
XMSK1 SENSE NREF VSS VSS sg13_hv_nmos w=2u l=8u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ two units sink half the floor reference, so the detector lets go at about 38 % of the core's current at typ, 23 % at slow and 55 % at fast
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
