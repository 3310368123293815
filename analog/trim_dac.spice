.subckt trim_dac VBG VREF T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 VSS

* string
XRTOP VBG TAP31 VSS rppd w=1u l=1213u $ upper part of the string, rppd like the taps so the ratio holds over temperature
XRU30 TAP31 TAP30 VSS rppd w=6u l=20.87u $ 31 equal units of 6 um by 20.87 um, about 0.2 % sigma each, set a step near 0.92 mV at VREF
XRU29 TAP30 TAP29 VSS rppd w=6u l=20.87u
XRU28 TAP29 TAP28 VSS rppd w=6u l=20.87u
XRU27 TAP28 TAP27 VSS rppd w=6u l=20.87u
XRU26 TAP27 TAP26 VSS rppd w=6u l=20.87u
XRU25 TAP26 TAP25 VSS rppd w=6u l=20.87u
XRU24 TAP25 TAP24 VSS rppd w=6u l=20.87u
XRU23 TAP24 TAP23 VSS rppd w=6u l=20.87u
XRU22 TAP23 TAP22 VSS rppd w=6u l=20.87u
XRU21 TAP22 TAP21 VSS rppd w=6u l=20.87u
XRU20 TAP21 TAP20 VSS rppd w=6u l=20.87u
XRU19 TAP20 TAP19 VSS rppd w=6u l=20.87u
XRU18 TAP19 TAP18 VSS rppd w=6u l=20.87u
XRU17 TAP18 TAP17 VSS rppd w=6u l=20.87u
XRU16 TAP17 TAP16 VSS rppd w=6u l=20.87u
XRU15 TAP16 TAP15 VSS rppd w=6u l=20.87u
XRU14 TAP15 TAP14 VSS rppd w=6u l=20.87u
XRU13 TAP14 TAP13 VSS rppd w=6u l=20.87u
XRU12 TAP13 TAP12 VSS rppd w=6u l=20.87u
XRU11 TAP12 TAP11 VSS rppd w=6u l=20.87u
XRU10 TAP11 TAP10 VSS rppd w=6u l=20.87u
XRU9 TAP10 TAP9 VSS rppd w=6u l=20.87u
XRU8 TAP9 TAP8 VSS rppd w=6u l=20.87u
XRU7 TAP8 TAP7 VSS rppd w=6u l=20.87u
XRU6 TAP7 TAP6 VSS rppd w=6u l=20.87u
XRU5 TAP6 TAP5 VSS rppd w=6u l=20.87u
XRU4 TAP5 TAP4 VSS rppd w=6u l=20.87u
XRU3 TAP4 TAP3 VSS rppd w=6u l=20.87u
XRU2 TAP3 TAP2 VSS rppd w=6u l=20.87u
XRU1 TAP2 TAP1 VSS rppd w=6u l=20.87u
XRU0 TAP1 TAP0 VSS rppd w=6u l=20.87u
XRBOT TAP0 VSS VSS rppd w=1u l=2825u $ lower part, VREF sits near 0.69 of VBG

* selection tree
* NMOS switches alone serve, because every tap lies below 0.8 V and the gates see at least 2.7 V
XS0L0 TAP0 TB0 L1N0 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS0H0 TAP1 T0 L1N0 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS0L1 TAP2 TB0 L1N1 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS0H1 TAP3 T0 L1N1 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS0L2 TAP4 TB0 L1N2 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS0H2 TAP5 T0 L1N2 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS0L3 TAP6 TB0 L1N3 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS0H3 TAP7 T0 L1N3 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS0L4 TAP8 TB0 L1N4 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS0H4 TAP9 T0 L1N4 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS0L5 TAP10 TB0 L1N5 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS0H5 TAP11 T0 L1N5 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS0L6 TAP12 TB0 L1N6 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS0H6 TAP13 T0 L1N6 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS0L7 TAP14 TB0 L1N7 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS0H7 TAP15 T0 L1N7 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS0L8 TAP16 TB0 L1N8 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS0H8 TAP17 T0 L1N8 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS0L9 TAP18 TB0 L1N9 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS0H9 TAP19 T0 L1N9 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS0L10 TAP20 TB0 L1N10 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS0H10 TAP21 T0 L1N10 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS0L11 TAP22 TB0 L1N11 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS0H11 TAP23 T0 L1N11 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS0L12 TAP24 TB0 L1N12 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS0H12 TAP25 T0 L1N12 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS0L13 TAP26 TB0 L1N13 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS0H13 TAP27 T0 L1N13 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS0L14 TAP28 TB0 L1N14 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS0H14 TAP29 T0 L1N14 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS0L15 TAP30 TB0 L1N15 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS0H15 TAP31 T0 L1N15 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS1L0 L1N0 TB1 L2N0 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS1H0 L1N1 T1 L2N0 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS1L1 L1N2 TB1 L2N1 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS1H1 L1N3 T1 L2N1 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS1L2 L1N4 TB1 L2N2 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS1H2 L1N5 T1 L2N2 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS1L3 L1N6 TB1 L2N3 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS1H3 L1N7 T1 L2N3 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS1L4 L1N8 TB1 L2N4 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS1H4 L1N9 T1 L2N4 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS1L5 L1N10 TB1 L2N5 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS1H5 L1N11 T1 L2N5 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS1L6 L1N12 TB1 L2N6 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS1H6 L1N13 T1 L2N6 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS1L7 L1N14 TB1 L2N7 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS1H7 L1N15 T1 L2N7 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS2L0 L2N0 TB2 L3N0 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS2H0 L2N1 T2 L3N0 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS2L1 L2N2 TB2 L3N1 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS2H1 L2N3 T2 L3N1 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS2L2 L2N4 TB2 L3N2 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS2H2 L2N5 T2 L3N2 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS2L3 L2N6 TB2 L3N3 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS2H3 L2N7 T2 L3N3 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS3L0 L3N0 TB3 L4N0 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS3H0 L3N1 T3 L4N0 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS3L1 L3N2 TB3 L4N1 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS3H1 L3N3 T3 L4N1 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS4L0 L4N0 TB4 VREF VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XS4H0 L4N1 T4 VREF VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.58u pd=1.58u
.ends trim_dac
