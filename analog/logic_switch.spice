.subckt logic_switch DVDD VSS PD VDDL CLK_G SU_EN READY POWER_UP

* switched logic supply
XMH VDDL PD DVDD DVDD sg13_hv_pmos w=10u l=0.45u as=2.9p ad=2.9p ps=20.58u pd=20.58u $ thick oxide leaks about 0.1 nA off at 85 C, and 0.2 uA of average logic current drops only millivolts
XMD VDDL PD VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.58u pd=1.58u $ holds the switched rail at ground in power-down
XCL VDDL VSS cap_cmim w=52u l=52u $ 4 pF carries the charge of a clock edge, so the rail dips under 0.1 V

* power-up timer on the switched supply
* POWER_UP tells the sequencer that its supply was up long before VDD_OK rose, as after a VDD ramp with PD low.
* A wake releases the sequencer about 5 us after PD falls, well inside the shortest 41 us of the timer.
XMA1 age_stack1 VSS VDDL VDDL sg13_hv_pmos w=0.3u l=10u ng=1 as=0.087p ad=1.2p ps=1.18u pd=8.6u $ sixteen units of 0.3/10 um give nanoamps from the logic supply, so POWER_UP rises 41 to 195 us after it
XMA2 age_stack2 VSS age_stack1 VDDL sg13_hv_pmos w=0.3u l=10u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMA3 age_stack3 VSS age_stack2 VDDL sg13_hv_pmos w=0.3u l=10u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMA4 age_stack4 VSS age_stack3 VDDL sg13_hv_pmos w=0.3u l=10u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMA5 age_stack5 VSS age_stack4 VDDL sg13_hv_pmos w=0.3u l=10u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMA6 age_stack6 VSS age_stack5 VDDL sg13_hv_pmos w=0.3u l=10u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMA7 age_stack7 VSS age_stack6 VDDL sg13_hv_pmos w=0.3u l=10u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMA8 age_stack8 VSS age_stack7 VDDL sg13_hv_pmos w=0.3u l=10u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMA9 age_stack9 VSS age_stack8 VDDL sg13_hv_pmos w=0.3u l=10u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMA10 age_stack10 VSS age_stack9 VDDL sg13_hv_pmos w=0.3u l=10u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMA11 age_stack11 VSS age_stack10 VDDL sg13_hv_pmos w=0.3u l=10u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMA12 age_stack12 VSS age_stack11 VDDL sg13_hv_pmos w=0.3u l=10u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMA13 age_stack13 VSS age_stack12 VDDL sg13_hv_pmos w=0.3u l=10u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMA14 age_stack14 VSS age_stack13 VDDL sg13_hv_pmos w=0.3u l=10u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMA15 age_stack15 VSS age_stack14 VDDL sg13_hv_pmos w=0.3u l=10u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMA16 age VSS age_stack15 VDDL sg13_hv_pmos w=0.3u l=10u ng=1 as=1.2p ad=0.087p ps=8.6u pd=1.18u
XCA age VSS cap_cmim w=30u l=30u $ 1.35 pF with the stack sets the delay
XMAC age PD VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.58u pd=1.58u $ empties the capacitor in power-down
XMAN age_n age VSS VSS sg13_hv_nmos w=0.3u l=2u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ long l keeps the crowbar of the slow input at nanoamps
XMAP age_n age VDDL VDDL sg13_hv_pmos w=0.3u l=2u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ as XMAN
XMBN POWER_UP age_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.58u pd=1.58u $ drives one logic input
XMBP POWER_UP age_n VDDL VDDL sg13_hv_pmos w=1u l=0.45u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ twice the nmos

* outputs held low while the logic is unpowered
XMR READY PD VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XMC CLK_G PD VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XMS SU_EN PD VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.58u pd=1.58u
.ends logic_switch
