.subckt downshift VDD DVDD VSS PD OK

* power-down complement on dvdd
XM1 enable PD VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ light load on the pin
XM2 enable PD DVDD DVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ twice the nmos

* vdd above dvdd plus a threshold
* The trip sits about 1 V above DVDD, so it follows DVDD across corners.
XM3 vdd_sense DVDD VDD VDD sg13_hv_pmos w=0.3u l=4u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ long l puts the trip near 2.3 V at typ
* Long devices are stacks of 10 um units, to keep each within the lengths at which the kit's own cells use the model card.
* Draw the nodes inside each stack as 2 um of diffusion: with minimum ones ngspice stalls in the downshift bench at fast.
XM4A vdd_sense enable sense_stack1 VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.6p ad=0.087p ps=4.6u pd=1.18u $ two units of 0.3/10 um sink 0.1 to 0.4 uA, off in power-down
XM4B sense_stack1 enable VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.087p ad=0.6p ps=1.18u pd=4.6u
XM5 vdd_low vdd_sense VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ long l limits the crowbar near the trip
XM6 vdd_low vdd_sense VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ as XM5
XM7 vdd_good vdd_low VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum inverter
XM8 vdd_good vdd_low VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ twice the nmos

* dvdd above about 0.9 V
XM9A dvdd_low VSS pullup_stack1 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.6p ad=0.087p ps=4.6u pd=1.18u $ three units of 0.3/10 um for a pull-up of 0.7 to 1.1 uA
XM9B pullup_stack1 VSS pullup_stack2 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XM9C pullup_stack2 VSS VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.087p ad=0.6p ps=1.18u pd=4.6u
XM10 dvdd_low DVDD dvdd_stack VSS sg13_hv_nmos w=0.6u l=2u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ sized against XM9 for a trip near 0.9 V
XM11 dvdd_stack enable VSS VSS sg13_hv_nmos w=0.6u l=2u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ as XM10, and off in power-down

* delay after dvdd is up
XM12A timer dvdd_low timer_stack1 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.6p ad=0.087p ps=4.6u pd=1.18u $ six units, twice XM9's length, give half its current into the capacitor
XM12B timer_stack1 dvdd_low timer_stack2 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XM12C timer_stack2 dvdd_low timer_stack3 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XM12D timer_stack3 dvdd_low timer_stack4 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XM12E timer_stack4 dvdd_low timer_stack5 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XM12F timer_stack5 dvdd_low VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.087p ad=0.6p ps=1.18u pd=4.6u
XM13 timer dvdd_low VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ empties the capacitor while dvdd is low
XC1 timer VSS cap_cmim w=24u l=24u $ with XM12 and XM14 holds OK about 5 us after the dvdd trip
XM14 timer_n timer VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ weak against XM15 for a trip near VDD - 1 V
XM15 timer_n timer VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ strong pull-up sets the high trip
XM16 dvdd_done timer_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum inverter
XM17 dvdd_done timer_n VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ twice the nmos

* ok gate on dvdd
* The pull-downs are weaker than the pull-ups so that inputs floating below 1 V, while VDD is absent, keep OK low.
XM18 ok_n vdd_good DVDD DVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ parallel pull-up
XM19 ok_n dvdd_done DVDD DVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ parallel pull-up
XM20 ok_n enable DVDD DVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ parallel pull-up
XM21 ok_n vdd_good ok_stack1 VSS sg13_hv_nmos w=0.5u l=2u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ long l needs a gate well above 1 V
XM22 ok_stack1 dvdd_done ok_stack2 VSS sg13_hv_nmos w=0.5u l=2u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ as XM21
XM23 ok_stack2 enable VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ dvdd-level gate, so short l
XM24 OK ok_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ drives one logic input
XM25 OK ok_n DVDD DVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ twice the nmos
.ends downshift
