# Trim over seeds: the reference diode's mismatch

With the VTEMP stage at 1.6 mV of input sigma, the 30-seed trim run at typical (`signoff sim
signoff/thermo.toml trim27 --corner typ -j 2 --out build/signoff/vtemp_trim27`, schematic blocks with the
extracted core) still missed both of its rows: 7 of 30 seeds needed a code outside 1 to 30, and 12 of 30
stayed outside +-3.0 C after trim at -40 or 85 C. The untrimmed VTEMP at 27 C spread by 9.95 C sigma, against
the 1.4 C that the stage alone gives.

The cause is the bandgap core's reference diode. Q1 was one npn13G2 emitter, and the kit's HBT card draws
its area with a 10 % sigma, about 2.5 mV of VBE. VBG carries the difference VBE(Q1) - VBE(Q2) multiplied by
4 R2 / R1, about 6.9, so Q1 alone moves VBG by 16.6 mV sigma and VTEMP by 126 mV sigma. Because that error is
proportional to absolute temperature it also tilts the slope, which a one-point trim can't take out.

The figures come from seeded operating points of the VTEMP loop-gain deck with the chopper frozen and the
loop amplifier's mismatch masked, 40 seeds a group (`build/vtemp/sources.py`, schematic blocks with the
extracted core):

| mismatch drawn on | VBG sigma | VTEMP sigma |
|---|---|---|
| every block but the loop amplifier | 20.4 mV | 163 mV |
| core HBTs | 18.4 mV | 139 mV |
| Q1 alone | 16.6 mV | 126 mV |
| VTEMP stage | 0 | 21.2 mV |
| bias mirrors | 1.05 mV | 8.0 mV |
| core resistors | 0.42 mV | 3.3 mV |
| trim string | 0.01 mV | 1.6 mV |

## Attempts

| attempt | change | codes over 30 seeds | error after trim | untrimmed sigma | run |
|---|---|---|---|---|---|
| 1 | VTEMP stage pair and load at 16 and 49 times the area (`vtemp_stage.md`) | 0 to 31, 7 outside 1 to 30 | -18.6 to 4.5 C, 12 outside +-3 C | 9.95 C | `signoff sim signoff/thermo.toml trim27 --corner typ`, 30 seeds, drawn core of one-unit Q1 |
| 2 | Q1 of eight units, Q2 of 64, Q3 of 32, R2 of fourteen 109 um units, a 10 x 12 array | 4 to 31, 1 outside | -7.65 to 2.63 C, 1 outside | 4.9 C | the same command, 30 seeds, extracted core of attempt 2 |

Attempt 2 puts Q1's area error at 3.5 % sigma, and an ideal-loop operating point of the core with the
bias, trim string and VTEMP stage over 40 seeds (schematic, by hand) gave 7.6 mV of VBG sigma against 24.1
mV before. R2 went from twelve to fourteen units, a little shorter than R1's, because Q1 to Q3 now run at
an eighth of the density and their VBE is 54 mV lower; that keeps VBG's tempco (1.0685 V at 27 C) and the
typical transfer (14.071 mV/C through 1.1872 V at code 16, `make transfer`) where they were.

Twenty-nine of the 30 seeds now trim within range and within +-2.6 C. The one left is seed 1: its code
would be 37, and after code 31 it errs by -7.65 C at 85 C. In that seed the core's own Delta VBE, VA
against Q2's collector, is 51.64 mV against 55.06 mV without mismatch, so the loop runs 7 % low and VBG
sits 31 mV low. Turning the HBT mismatch off in the core alone (`mm_ok=0` on its 120 devices, by hand in a
copy of the run folder) brings VBG back to within 3 mV, so the draw is the HBTs', about 3.4 sigma of the
8 : 64 pair's 1.0 mV, which 300 seeds of the pair alone showed to be Gaussian. The row holds every seed,
so one such draw is enough to miss it.

The 30-seed run is now `make trim_seeds`, outside CI: at about 320 s of CPU a seed (search and three
trimmed runs, typ, by hand) it took a quarter of CI's time, and it stands in `signoff/pending` as `trim_seeds`.

The third attempt has not been made. The error is Q1's and Q2's area draw, 1.0 mV sigma on Delta VBE, and
VBG carries it as Delta VBE's relative error times about 0.36 V. With five bits and steps of at most
0.8 C the trim can't span more than 24.8 C, so seed 1 (16.5 C out) is reached only by cutting that relative
error by about 1.4 times. Three ways were weighed:

| change | effect on the relative error | cost |
|---|---|---|
| twice the array (Q1 of 16 units, Q2 of 128) | 1.41 times smaller | 72 more HBTs in every bench; with 120 instead of 25 the wake runs took 1.5 times their CPU, and CI has no room for it |
| Q1 run at four times Q2's current | Delta VBE 90 mV instead of 54 mV, 1.67 times smaller | a new core current plan, R1, R2 and layout, and every row run again; the mirror's ratio error enters Delta VBE |
| Q1's role rotated among the 72 units each chopper period | averaged out over a rotation | switches in the emitter paths, whose drop at 5 uA must match to 0.1 mV, and a rotation counter |

The second is the likely third attempt.
