# VTEMP stage

`analog/vtemp_amp.spice` is a two-stage Miller amplifier in a non-inverting loop. A PMOS pair with an NMOS
mirror load drives eight NMOS output units against a 20 uA PMOS source. Rin (two rhigh units, about 200 kohm)
from VBE and Rf (22 units, about 2.2 Mohm) from VTEMP meet at FB, and the loop holds FB at VREF, so
VTEMP = VREF (1 + G) - G VBE with G = Rf / Rin = 11. The stage is not chopped, so its input offset reaches
VTEMP multiplied by 12, and the one-point trim at 27 C must take it out.

## Sizes

| device | size | reason |
|---|---|---|
| XMB, XMT1 | 4/4 um | 5 uA from the bias block, 5 uA of tail |
| XM1A-D, XM2A-D | four 8/8 um units in series a side (8/32) | W/L of 0.25 keeps gm near 5.5 uS, 0.9 MHz with 1 pF; 256 um2 a side |
| XM3A-D, XM4A-D | four 14/7 um units in series a side (14/28) | W/L of 0.5; 392 um2 a side, because the load sets most of the offset |
| XM6A-H | 2/4 um, eight units | the load's W/L at 2.5 uA each, so D2 rests 12 to 29 mV above D1 over the corners |
| XML1-4 | 4/4 um, four units | 20 uA, enough to slew the ADC's 5 pF |
| XCC, XRZ | 1 pF, about 5 kohm | Miller capacitor and nulling resistor |
| XCF | 10/10 um cap_cmim, 0.15 pF | lead capacitor across Rf against the pair's 1 pF of gate capacitance at FB |

The pair runs at a gm/Id near 2/V, so the load's threshold mismatch reaches the input multiplied by
gm_load / gm_pair, about 2.6. The load therefore has 49 times its first area and the pair 16 times. Every
series unit is at most 10 um long. The systematic offset from D2 sitting above D1 is 0.04 mV at the input.

## Offset

The input offset is V(FB) - V(VREF) in a seeded operating point of the stage alone: ideal VREF (0.742 V) and
VBE (0.702 V), a 5 uA bias sink, the 5 pF load, tt with the kit's mismatch libraries, 27 C, one ngspice run
per seed (scratch scripts `build/vtemp/sweep.py` and `build/vtemp/final_offset.py`, schematic). The groups
below draw mismatch on the named devices only (`mm_ok=0` on the rest).

| stage | seeds | input sigma | at VTEMP |
|---|---|---|---|
| first sizes (pair 2/8, load 2/4) | 300 | 9.67 mV | 116 mV |
| pair and load 25 times, 10/10 um units | 300 | 2.13 mV | 25.6 mV |
| committed, whole stage | 500 | 1.58 mV | about 19 mV, 1.35 C |
| committed, pair only | 200 | 0.60 mV | |
| committed, load only | 200 | 1.41 mV | |

From the kit's parameters by hand (A_VT of 4.5 mV um for the hv PMOS and 7 mV um for the hv NMOS, current
factor 0.4 and 0.5 % um, taken as single devices of the same area), the committed stage would give about
0.43 mV from the pair and 1.31 mV from the load. The simulated series stacks give somewhat more.

## Loop

`signoff sim signoff/thermo.toml vtemp_ac --corner CORNER -j 1 --out build/signoff/vtemp_ac_CORNER`, schematic,
with the resistors' parasitic capacitance and the ADC load:

| corner | phase margin | crossover | DC loop gain | first sizes: phase margin |
|---|---|---|---|---|
| typ | 86.1 deg | 72.5 kHz | 72.5 dB | 89.5 deg |
| slow | 88.6 deg | 62.0 kHz | 54.7 dB | 91.0 deg |
| fast | 84.1 deg | 80.1 kHz | 71.2 dB | 88.8 deg |

With XCF left at 7/7 um the margins were 81.8, 82.8 and 81.3 deg (scratch `build/vtemp/loop.py`). The
sensitivity at typical is 14.033 mV/C (`signoff sim signoff/thermo.toml tempco --corner typ -j 1 --out
build/signoff/vtemp_tempco`, schematic). Tempco was not run at slow and fast.

At slow (2.7 V, -40 C) the tail source XMT1 sits at 0.31 V against a saturation voltage of 0.33 V, as it did
with the first sizes.

## Trim over 30 seeds

RESULTS
