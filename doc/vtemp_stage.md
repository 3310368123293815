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
| new sizes, whole stage | 500 | 1.58 mV | about 19 mV, 1.35 C |
| new sizes, pair only | 200 | 0.60 mV | |
| new sizes, load only | 200 | 1.41 mV | |

From the kit's parameters by hand (A_VT of 4.5 mV um for the hv PMOS and 7 mV um for the hv NMOS, current
factor 0.4 and 0.5 % um, taken as single devices of the same area), the new stage would give about
0.43 mV from the pair and 1.31 mV from the load. The simulated series stacks give somewhat more.

## Loop

`signoff sim signoff/thermo.toml vtemp_ac --corner CORNER -j 1 --out build/signoff/vtemp_ac_CORNER`, schematic
(before the extracted core entered the configuration; at typ the extracted core gives the same 86.1 deg), with
the resistors' parasitic capacitance and the ADC load:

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

`benches/trim27.py` wakes the macro at 27 C, steps the code from 16 to 0 to 31 inside one transient, picks
the nearest code to the typical transfer's 27 C value, and then runs the trimmed macro at -40, 27 and 85 C.
Besides the code and the errors after trim it prints VTEMP at code 16 (`vtemp16_mV`) and its distance from the
typical transfer in C (`untrimmed_error_C`). `make trim_seeds` runs it over 30 seeds at typical, outside CI for
its length; the code must lie in 1 to 30 and the error within +-3.0 C at all three temperatures for every seed.
Before commit 4fc5692 these were the project rows `trim_code_seeds`, `temp_error_seeds` and
`untrimmed_spread` of `signoff/thermo.toml`.

`signoff sim signoff/thermo.toml trim27 --corner typ -j 2 --out build/signoff/vtemp_trim27`, schematic blocks
with the bandgap core and loop amplifier extracted (capacitance only), run in a frozen copy of the tree
(`build/vtemp/tree`, commit a81df2e with the working changes of that moment) so that edits elsewhere could not
reach the decks mid-run. It took 80 minutes of wall time on the shared machine. The typical transfer was then
1.19423 V at 27 C; it has since been rewritten to 1.1892 V, about 0.36 C lower, so a seed near the edge of a
code may now pick its neighbour, and the run has not been repeated on the new transfer. Both seeded rows are
missed: 7 of 30 codes lie at 0 or 31, and 12 of 30 seeds end outside +-3.0 C. The untrimmed error is -3.4 C
mean with 9.95 C sigma (mean +-3 sigma from -33.3 to 26.4 C). Without seeds the same run gives code 19 and
1.25 C.

| seed | code | VTEMP at code 16, mV | untrimmed, C | after trim at -40 C | at 27 C | at 85 C |
|---|---|---|---|---|---|---|
| 1 | 10 | 1262.0 | 4.83 | -0.36 | 0.10 | 2.12 |
| 2 | 31 | 989.1 | -14.64 | 0.02 | -3.14 | -4.32 |
| 3 | 6 | 1304.4 | 7.86 | -1.98 | -0.11 | 3.18 |
| 4 | 15 | 1209.8 | 1.11 | 0.62 | 0.33 | 1.65 |
| 5 | 21 | 1139.9 | -3.87 | 2.32 | -0.03 | -0.58 |
| 6 | 1 | 1360.5 | 11.86 | -2.35 | -0.12 | 3.43 |
| 7 | 16 | 1192.6 | -0.11 | 0.50 | -0.11 | 0.98 |
| 8 | 4 | 1327.3 | 9.49 | -1.94 | -0.10 | 3.13 |
| 9 | 6 | 1306.6 | 8.02 | -0.74 | 0.09 | 2.38 |
| 10 | 0 | 1386.8 | 13.74 | -1.15 | 1.01 | 4.52 |
| 11 | 25 | 1098.8 | -6.81 | 2.17 | 0.14 | -0.06 |
| 12 | 31 | 926.6 | -19.09 | -3.21 | -7.68 | -10.02 |
| 13 | 19 | 1163.9 | -2.16 | 1.27 | 0.17 | 0.77 |
| 14 | 10 | 1262.6 | 4.87 | -0.41 | 0.13 | 2.19 |
| 15 | 31 | 927.8 | -19.01 | -2.75 | -7.67 | -10.39 |
| 16 | 15 | 1206.6 | 0.88 | 0.75 | 0.10 | 1.07 |
| 17 | 24 | 1102.1 | -6.57 | 1.52 | -0.38 | -0.45 |
| 18 | 26 | 1086.1 | -7.72 | 1.77 | 0.04 | 0.14 |
| 19 | 11 | 1255.1 | 4.34 | -0.74 | 0.38 | 3.01 |
| 20 | 30 | 1045.1 | -10.64 | 3.05 | 0.10 | -0.95 |
| 21 | 31 | 826.9 | -26.20 | -8.87 | -14.92 | -18.57 |
| 22 | 22 | 1126.5 | -4.83 | 0.74 | -0.15 | 0.68 |
| 23 | 31 | 969.3 | -16.04 | -0.93 | -4.56 | -6.14 |
| 24 | 22 | 1130.5 | -4.55 | 1.19 | 0.13 | 0.80 |
| 25 | 9 | 1275.7 | 5.81 | -0.95 | 0.26 | 2.97 |
| 26 | 25 | 1098.7 | -6.81 | 2.40 | 0.12 | -0.33 |
| 27 | 31 | 1007.2 | -13.34 | 1.72 | -1.92 | -3.53 |
| 28 | 12 | 1233.0 | 2.76 | -0.33 | -0.38 | 1.14 |
| 29 | 28 | 1066.3 | -9.13 | 2.81 | 0.08 | -0.72 |
| 30 | 26 | 1090.4 | -7.41 | 1.86 | 0.35 | 0.64 |

The spread is not the VTEMP stage's. Its 1.58 mV of input sigma is about 1.4 C at VTEMP; the rest comes from
the bandgap core's single-emitter reference diode, whose error also tilts the slope, so that seeds with a
code inside the range still end up to 3.4 C out at 85 C (`failure_trim_seeds.md`). The seeded rows were run at
typical only.
