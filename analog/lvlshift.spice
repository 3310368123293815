.subckt lvlshift DVDD VDD VSS IN OUT OUTB

* input complement on dvdd
XM1 inb IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ small gate keeps the load on IN low
XM2 inb IN DVDD DVDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ twice the nmos for a fair edge at 1.08 V

* pull-down pair
XM3 a IN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ sinks about 60 uA at 1.08 V, ss, -40 C
XM4 b inb VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ same as XM3 for equal delays

* current-limited cross-coupled pull-ups
XM5 a b VDD VDD sg13_hv_pmos w=0.3u l=5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ long l caps the pull-up at about 8 uA, an eighth of XM3
XM6 b a VDD VDD sg13_hv_pmos w=0.3u l=5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ same as XM5

* output inverters
XM7 OUT a VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ drives 50 fF in about 1 ns
XM8 OUT a VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ twice the nmos for equal edges
XM9 OUTB b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ as XM7
XM10 OUTB b VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ as XM8
.ends lvlshift
