.subckt logic_switch DVDD VSS PD VDDL CLK_G SU_EN READY

* switched logic supply
XMH VDDL PD DVDD DVDD sg13_hv_pmos w=10u l=0.45u as=2.9p ad=2.9p ps=20.58u pd=20.58u $ thick oxide leaks about 0.1 nA off at 85 C, and 0.2 uA of average logic current drops only millivolts
XMD VDDL PD VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.58u pd=1.58u $ holds the switched rail at ground in power-down
XCL VDDL VSS cap_cmim w=52u l=52u $ 4 pF carries the charge of a clock edge, so the rail dips under 0.1 V

* outputs held low while the logic is unpowered
XMR READY PD VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XMC CLK_G PD VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XMS SU_EN PD VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.58u pd=1.58u
.ends logic_switch
