.subckt downshift VDD DVDD VSS PD OK

* power-down complement on dvdd
XM1 enable PD VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ light load on the pin
XM2 enable PD DVDD DVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ twice the nmos

* vdd above dvdd plus a threshold
* The trip sits about 1 V above DVDD, so it follows DVDD across corners.
XM3 vdd_sense DVDD VDD VDD sg13_hv_pmos w=0.3u l=4u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ long l puts the trip near 2.3 V at typ
* Long devices are stacks of 10 um units, to keep each within the lengths at which the kit's own cells use the model card.
* Draw the nodes inside each stack as 4 um of diffusion: with minimum ones ngspice stalls in the downshift bench.
XM4A vdd_sense enable sense_stack1 VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=1.2p ad=0.087p ps=8.6u pd=1.18u $ two units of 0.3/10 um sink 0.1 to 0.4 uA, off in power-down
XM4B sense_stack1 enable VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.087p ad=1.2p ps=1.18u pd=8.6u
XM5 vdd_low vdd_sense VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ long l limits the crowbar near the trip
XM6 vdd_low vdd_sense VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ as XM5
XM7 vdd_good vdd_low VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum inverter
XM8 vdd_good vdd_low VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ twice the nmos

* dvdd above about 0.95 V
* The pull-up adds a copy of (DVDD - Vgs) / R, which grows more slowly than the pair's current and does not follow VDD,
* to a weak keeper.
XM26 reference_bias reference_bias VDD VDD sg13_hv_pmos w=1u l=2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ long l so the copy moves little with VDD
XM27 dvdd_low reference_bias VDD VDD sg13_hv_pmos w=1u l=2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ one to one copy of XM26
XM28 reference_bias DVDD reference_switch VSS sg13_hv_nmos w=0.6u l=2u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ as XM10, so both follow the same threshold
XR1 reference_source reference_r1 VSS rhigh w=0.5u l=10u $ six units of 33 kohm, 196 kohm in all, put the trip near 0.95 V
XR2 reference_r1 reference_r2 VSS rhigh w=0.5u l=10u
XR3 reference_r2 reference_r3 VSS rhigh w=0.5u l=10u
XR4 reference_r3 reference_r4 VSS rhigh w=0.5u l=10u
XR5 reference_r4 reference_r5 VSS rhigh w=0.5u l=10u
XR6 reference_r5 VSS VSS rhigh w=0.5u l=10u
* The switch sits above the resistors, so the chain is never left floating in power-down.
XM29 reference_switch enable reference_source VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ switch only, off in power-down; 0.9 to 2 uA flow at 1.2 V
* Keep XM9 weak, because its current follows VDD. It only holds dvdd_low high while DVDD is absent or PD cuts the reference.
XM9A dvdd_low DVDD pullup_stack1 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=1.2p ad=0.087p ps=8.6u pd=1.18u $ three units of 0.3/10 um, gate on DVDD so it weakens as DVDD rises
XM9B pullup_stack1 DVDD pullup_stack2 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XM9C pullup_stack2 DVDD VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.087p ad=1.2p ps=1.18u pd=8.6u
XM10 dvdd_low DVDD dvdd_stack VSS sg13_hv_nmos w=0.6u l=2u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ square-law pull-down that overtakes XM27 near 0.95 V
XM11 dvdd_stack enable VSS VSS sg13_hv_nmos w=0.6u l=2u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ as XM10, and off in power-down

* delay after dvdd is up
XM12A timer dvdd_low timer_stack1 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=1.2p ad=0.087p ps=8.6u pd=1.18u $ six units of 0.3/10 um set the charging current
XM12B timer_stack1 dvdd_low timer_stack2 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XM12C timer_stack2 dvdd_low timer_stack3 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XM12D timer_stack3 dvdd_low timer_stack4 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XM12E timer_stack4 dvdd_low timer_stack5 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XM12F timer_stack5 dvdd_low VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.087p ad=1.2p ps=1.18u pd=8.6u
XM13 timer dvdd_low VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ empties the capacitor while dvdd is low
XC1 timer VSS cap_cmim w=24u l=24u $ with XM12 and XM14 holds OK about 5 us, and at least 2 us, after the dvdd trip or PD falling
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
