.subckt bgr_core VA VB VBG VBE VSS
* Self-heating is off on every HBT, because the kit's thermal network stalls ngspice at zero current and
* at -40 C. Each device dissipates under 25 uW, so its rise is below 0.1 K.

* reference diode
XQ1_1 VA VA VSS VSS npn13G2 selft=0 $ thirty-two units at four times Q2's current: the kit draws each device's area with 10 % sigma, and Delta VBE's error falls with Q1's count
XQ1_2 VA VA VSS VSS npn13G2 selft=0
XQ1_3 VA VA VSS VSS npn13G2 selft=0
XQ1_4 VA VA VSS VSS npn13G2 selft=0
XQ1_5 VA VA VSS VSS npn13G2 selft=0
XQ1_6 VA VA VSS VSS npn13G2 selft=0
XQ1_7 VA VA VSS VSS npn13G2 selft=0
XQ1_8 VA VA VSS VSS npn13G2 selft=0
XQ1_9 VA VA VSS VSS npn13G2 selft=0
XQ1_10 VA VA VSS VSS npn13G2 selft=0
XQ1_11 VA VA VSS VSS npn13G2 selft=0
XQ1_12 VA VA VSS VSS npn13G2 selft=0
XQ1_13 VA VA VSS VSS npn13G2 selft=0
XQ1_14 VA VA VSS VSS npn13G2 selft=0
XQ1_15 VA VA VSS VSS npn13G2 selft=0
XQ1_16 VA VA VSS VSS npn13G2 selft=0
XQ1_17 VA VA VSS VSS npn13G2 selft=0
XQ1_18 VA VA VSS VSS npn13G2 selft=0
XQ1_19 VA VA VSS VSS npn13G2 selft=0
XQ1_20 VA VA VSS VSS npn13G2 selft=0
XQ1_21 VA VA VSS VSS npn13G2 selft=0
XQ1_22 VA VA VSS VSS npn13G2 selft=0
XQ1_23 VA VA VSS VSS npn13G2 selft=0
XQ1_24 VA VA VSS VSS npn13G2 selft=0
XQ1_25 VA VA VSS VSS npn13G2 selft=0
XQ1_26 VA VA VSS VSS npn13G2 selft=0
XQ1_27 VA VA VSS VSS npn13G2 selft=0
XQ1_28 VA VA VSS VSS npn13G2 selft=0
XQ1_29 VA VA VSS VSS npn13G2 selft=0
XQ1_30 VA VA VSS VSS npn13G2 selft=0
XQ1_31 VA VA VSS VSS npn13G2 selft=0
XQ1_32 VA VA VSS VSS npn13G2 selft=0

* eight-to-one branch
XR1_1 VB R1N1 VSS rsil w=0.5u l=110u $ seven equal rsil units of about 1.53 kohm set R1 to VT ln8 over 5 uA
XR1_2 R1N1 R1N2 VSS rsil w=0.5u l=110u
XR1_3 R1N2 R1N3 VSS rsil w=0.5u l=110u
XR1_4 R1N3 R1N4 VSS rsil w=0.5u l=110u
XR1_5 R1N4 R1N5 VSS rsil w=0.5u l=110u
XR1_6 R1N5 R1N6 VSS rsil w=0.5u l=110u
XR1_7 R1N6 Q2C VSS rsil w=0.5u l=110u
XQ2_1 Q2C Q2C VSS VSS npn13G2 selft=0 $ sixty-four units, twice Q1's at a quarter of its current, for the 1:8 density ratio
XQ2_2 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_3 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_4 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_5 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_6 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_7 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_8 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_9 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_10 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_11 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_12 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_13 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_14 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_15 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_16 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_17 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_18 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_19 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_20 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_21 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_22 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_23 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_24 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_25 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_26 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_27 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_28 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_29 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_30 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_31 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_32 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_33 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_34 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_35 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_36 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_37 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_38 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_39 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_40 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_41 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_42 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_43 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_44 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_45 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_46 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_47 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_48 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_49 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_50 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_51 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_52 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_53 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_54 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_55 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_56 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_57 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_58 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_59 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_60 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_61 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_62 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_63 Q2C Q2C VSS VSS npn13G2 selft=0
XQ2_64 Q2C Q2C VSS VSS npn13G2 selft=0

* bandgap branch
XR2_1 VBG R2N1 VSS rsil w=0.5u l=109u $ fourteen units a little shorter than R1's put VBG at its zero-tempco point for Q1's density
XR2_2 R2N1 R2N2 VSS rsil w=0.5u l=109u
XR2_3 R2N2 R2N3 VSS rsil w=0.5u l=109u
XR2_4 R2N3 R2N4 VSS rsil w=0.5u l=109u
XR2_5 R2N4 R2N5 VSS rsil w=0.5u l=109u
XR2_6 R2N5 R2N6 VSS rsil w=0.5u l=109u
XR2_7 R2N6 R2N7 VSS rsil w=0.5u l=109u
XR2_8 R2N7 R2N8 VSS rsil w=0.5u l=109u
XR2_9 R2N8 R2N9 VSS rsil w=0.5u l=109u
XR2_10 R2N9 R2N10 VSS rsil w=0.5u l=109u
XR2_11 R2N10 R2N11 VSS rsil w=0.5u l=109u
XR2_12 R2N11 R2N12 VSS rsil w=0.5u l=109u
XR2_13 R2N12 R2N13 VSS rsil w=0.5u l=109u
XR2_14 R2N13 Q3C VSS rsil w=0.5u l=109u
XQ3_1 Q3C Q3C VSS VSS npn13G2 selft=0 $ thirty-two units at 20 uA keep Q3 at the density of Q1
XQ3_2 Q3C Q3C VSS VSS npn13G2 selft=0
XQ3_3 Q3C Q3C VSS VSS npn13G2 selft=0
XQ3_4 Q3C Q3C VSS VSS npn13G2 selft=0
XQ3_5 Q3C Q3C VSS VSS npn13G2 selft=0
XQ3_6 Q3C Q3C VSS VSS npn13G2 selft=0
XQ3_7 Q3C Q3C VSS VSS npn13G2 selft=0
XQ3_8 Q3C Q3C VSS VSS npn13G2 selft=0
XQ3_9 Q3C Q3C VSS VSS npn13G2 selft=0
XQ3_10 Q3C Q3C VSS VSS npn13G2 selft=0
XQ3_11 Q3C Q3C VSS VSS npn13G2 selft=0
XQ3_12 Q3C Q3C VSS VSS npn13G2 selft=0
XQ3_13 Q3C Q3C VSS VSS npn13G2 selft=0
XQ3_14 Q3C Q3C VSS VSS npn13G2 selft=0
XQ3_15 Q3C Q3C VSS VSS npn13G2 selft=0
XQ3_16 Q3C Q3C VSS VSS npn13G2 selft=0
XQ3_17 Q3C Q3C VSS VSS npn13G2 selft=0
XQ3_18 Q3C Q3C VSS VSS npn13G2 selft=0
XQ3_19 Q3C Q3C VSS VSS npn13G2 selft=0
XQ3_20 Q3C Q3C VSS VSS npn13G2 selft=0
XQ3_21 Q3C Q3C VSS VSS npn13G2 selft=0
XQ3_22 Q3C Q3C VSS VSS npn13G2 selft=0
XQ3_23 Q3C Q3C VSS VSS npn13G2 selft=0
XQ3_24 Q3C Q3C VSS VSS npn13G2 selft=0
XQ3_25 Q3C Q3C VSS VSS npn13G2 selft=0
XQ3_26 Q3C Q3C VSS VSS npn13G2 selft=0
XQ3_27 Q3C Q3C VSS VSS npn13G2 selft=0
XQ3_28 Q3C Q3C VSS VSS npn13G2 selft=0
XQ3_29 Q3C Q3C VSS VSS npn13G2 selft=0
XQ3_30 Q3C Q3C VSS VSS npn13G2 selft=0
XQ3_31 Q3C Q3C VSS VSS npn13G2 selft=0
XQ3_32 Q3C Q3C VSS VSS npn13G2 selft=0

* temperature diode
XQ4_1 VBE VBE VSS VSS npn13G2 selft=0 $ eight units at 30 uA, the density the VTEMP stage's gain was set with
XQ4_2 VBE VBE VSS VSS npn13G2 selft=0
XQ4_3 VBE VBE VSS VSS npn13G2 selft=0
XQ4_4 VBE VBE VSS VSS npn13G2 selft=0
XQ4_5 VBE VBE VSS VSS npn13G2 selft=0
XQ4_6 VBE VBE VSS VSS npn13G2 selft=0
XQ4_7 VBE VBE VSS VSS npn13G2 selft=0
XQ4_8 VBE VBE VSS VSS npn13G2 selft=0

* array dummies
XQD_1 VSS VSS VSS VSS npn13G2 selft=0
XQD_2 VSS VSS VSS VSS npn13G2 selft=0
XQD_3 VSS VSS VSS VSS npn13G2 selft=0
XQD_4 VSS VSS VSS VSS npn13G2 selft=0
XQD_5 VSS VSS VSS VSS npn13G2 selft=0
XQD_6 VSS VSS VSS VSS npn13G2 selft=0
XQD_7 VSS VSS VSS VSS npn13G2 selft=0
XQD_8 VSS VSS VSS VSS npn13G2 selft=0
.ends bgr_core
