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

## The record at three corners, and the third attempt

`make trim_seeds` now runs 30 seeds at typ and 10 at slow and fast and writes `trim_seeds.md`. Each seed also
prints its untrimmed VTEMP at 27 C and, in C by its own sensitivity (its VTEMP at the chosen code, 85 C less
-40 C), the largest step and the span at 27 C, read from the string's 32 taps while code 16 is held.

On the second attempt's core, with the present wake and sequencer (`make trim_seeds` on the tree of commit
fae6aa0, before the third attempt):

| corner | seeds meeting every goal | codes | error after trim | largest step | smallest span | untrimmed sigma |
|---|---|---|---|---|---|---|
| typ | 24 of 30 | 5 to 31 | -4.13 to 2.42 C | 0.799 C | 23.80 C | 4.39 C |
| slow | 8 of 10 | 7 to 31 | -5.86 to 2.51 C | 0.804 C | 23.99 C | 5.71 C |
| fast | 7 of 10 | 4 to 31 | -2.96 to 3.13 C | 0.797 C | 23.76 C | 5.66 C |

Seed 1 needs a code past 31 at every corner, and 8 of the 50 seeds miss the 24 C span: a seed whose
sensitivity is high has a smaller span in C, because the trim scales VBG and its step in millivolts does not
follow the slope. The sigma budget (`sigma_budget.md`) derives both from the kit's cards.

The third attempt keeps the density ratio and cuts Q1's share of the area error: Q1 of 32 units at 20 uA,
four times Q2's current, in a 12 x 12 array (`layout.md`), with mirror A of four units. Delta VBE, R1, R2 and
the core's nodes stay where they were (the typical transfer moved by 0.2 mV at 27 C, `make transfer`), and
Delta VBE's error falls from 1.8 % to 1.04 % sigma, against the 0.8 % aimed at. The active current rises to
125.0 uA at typ (`signoff sim` of `active`), and at slow READY now comes 24.0 us after VTEMP has settled,
against 32 us before and the row's 20 us (`signoff sim` of `whole`).

| corner | seeds meeting every goal | codes | error after trim | largest step | smallest span | untrimmed sigma |
|---|---|---|---|---|---|---|
| typ | 27 of 30 | 13 to 25 | -0.93 to 2.29 C | 0.788 C | 23.92 C | 2.42 C |
| slow | 10 of 10 | 15 to 27 | -0.53 to 2.64 C | 0.793 C | 24.08 C | 2.99 C |
| fast | 8 of 10 | 12 to 24 | -0.37 to 2.06 C | 0.786 C | 23.86 C | 3.04 C |

Every seed at every corner now trims with a code of 12 to 27 and stays within -0.93 to 2.64 C after trim,
and the untrimmed spread fell from 4.4 to 5.7 C sigma to 2.4 to 3.0 C. Five of the 50 seeds still miss the
span, at 23.86 to 23.99 C: their sensitivity, 14.15 to 14.29 mV/C, sits 0.6 to 1.6 % above the typical transfer's 14.07 mV/C, and a 5-bit trim leaves the step
only 0.774 to 0.800 C for corners and mismatch together.

| attempt | change | codes | error after trim | untrimmed sigma | run |
|---|---|---|---|---|---|
| 3 | Q1 of 32 units at four times Q2's current, 12 x 12 array | 12 to 27 at all three corners, none outside 1 to 30 | -0.93 to 2.64 C, none outside; 5 of 50 seeds miss the span | 2.42 C at typ | `make trim_seeds`, extracted core of attempt 3 |

Three attempts are recorded and `trim_seeds` stays in `signoff/pending`. What a fourth needs is in the sigma
budget: the current ratio with Q1 and Q2 of 16 and 128 units at p = 6 for Delta VBE, and, for the span at every
seed, a step that follows the sensitivity (a trim on the PTAT term) or more room between the 0.8 C step and the
24 C span than five bits give.
