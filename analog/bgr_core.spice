.subckt bgr_core VA VB VBG VBE VSS
* Self-heating is off on every HBT, because the kit's thermal network stalls ngspice at zero current and
* at -40 C. Each device dissipates under 25 uW, so its rise is below 0.1 K.

* reference diode
XQ1 VA VA VSS VSS npn13G2 selft=0 $ unit emitter at 5 uA, the density every other device copies

* eight-to-one branch
XR1A VB R1N1 VSS rsil w=0.5u l=110u $ seven equal rsil units of about 1.53 kohm set R1 to VT ln8 over 5 uA
XR1B R1N1 R1N2 VSS rsil w=0.5u l=110u
XR1C R1N2 R1N3 VSS rsil w=0.5u l=110u
XR1D R1N3 R1N4 VSS rsil w=0.5u l=110u
XR1E R1N4 R1N5 VSS rsil w=0.5u l=110u
XR1F R1N5 R1N6 VSS rsil w=0.5u l=110u
XR1G R1N6 Q2C VSS rsil w=0.5u l=110u
XQ2A Q2C Q2C VSS VSS npn13G2 selft=0 $ eight separate devices for the 1:8 ratio and a common-centroid array
XQ2B Q2C Q2C VSS VSS npn13G2 selft=0
XQ2C Q2C Q2C VSS VSS npn13G2 selft=0
XQ2D Q2C Q2C VSS VSS npn13G2 selft=0
XQ2E Q2C Q2C VSS VSS npn13G2 selft=0
XQ2F Q2C Q2C VSS VSS npn13G2 selft=0
XQ2G Q2C Q2C VSS VSS npn13G2 selft=0
XQ2H Q2C Q2C VSS VSS npn13G2 selft=0

* bandgap branch
XR2A VBG R2N1 VSS rsil w=0.5u l=110u $ twelve units of the same rsil put VBG at its zero-tempco point with the trim string in place
XR2B R2N1 R2N2 VSS rsil w=0.5u l=110u
XR2C R2N2 R2N3 VSS rsil w=0.5u l=110u
XR2D R2N3 R2N4 VSS rsil w=0.5u l=110u
XR2E R2N4 R2N5 VSS rsil w=0.5u l=110u
XR2F R2N5 R2N6 VSS rsil w=0.5u l=110u
XR2G R2N6 R2N7 VSS rsil w=0.5u l=110u
XR2H R2N7 R2N8 VSS rsil w=0.5u l=110u
XR2I R2N8 R2N9 VSS rsil w=0.5u l=110u
XR2J R2N9 R2N10 VSS rsil w=0.5u l=110u
XR2K R2N10 R2N11 VSS rsil w=0.5u l=110u
XR2L R2N11 Q3C VSS rsil w=0.5u l=110u
XQ3A Q3C Q3C VSS VSS npn13G2 selft=0 $ four devices keep Q3 at the density of Q1 with four times the current
XQ3B Q3C Q3C VSS VSS npn13G2 selft=0
XQ3C Q3C Q3C VSS VSS npn13G2 selft=0
XQ3D Q3C Q3C VSS VSS npn13G2 selft=0

* temperature diode
XQ4A VBE VBE VSS VSS npn13G2 selft=0 $ eight devices keep Q4 near the density of Q1 at 30 uA, so its slope stays near -1.27 mV/K
XQ4B VBE VBE VSS VSS npn13G2 selft=0
XQ4C VBE VBE VSS VSS npn13G2 selft=0
XQ4D VBE VBE VSS VSS npn13G2 selft=0
XQ4E VBE VBE VSS VSS npn13G2 selft=0
XQ4F VBE VBE VSS VSS npn13G2 selft=0
XQ4G VBE VBE VSS VSS npn13G2 selft=0
XQ4H VBE VBE VSS VSS npn13G2 selft=0

* array dummies
XQD1 VSS VSS VSS VSS npn13G2 selft=0
XQD2 VSS VSS VSS VSS npn13G2 selft=0
XQD3 VSS VSS VSS VSS npn13G2 selft=0
XQD4 VSS VSS VSS VSS npn13G2 selft=0
.ends bgr_core
