# Sigma budget of the temperature error

VTEMP is (1 + G) x VBG - G VBE4, with G = Rf / Rin = 22 / 2 = 11 and x = VREF / VBG = 0.695 at code 16. The loop
forces Delta VBE = VBE(Q1) - VBE(Q2) = VT ln 8 across R1, and VBG is VBE3 plus four times that current through
R2, lowered by 1.9 % because the trim string loads VBG. Q1 has 32 npn13G2 units at 20 uA, Q2 64 units at 5 uA
behind R1 (7 rsil units of 110 um), Q3 32 units at 20 uA behind R2 (14 units of 109 um) and Q4 8 units at 30 uA.
The mirror gives A, B, C and D 4, 1, 4 and 6 PMOS units of 8/8 um, which set the loop's current ratios. Figures
are one sigma at typical, at 27 C unless a temperature is given, and millivolts at VTEMP are turned into C at
14.0 mV/C.

The budget was first made for the earlier core, with Q1 of 8 units at 5 uA and mirror A of one unit, and its
runs are of that core; the last sections give the change that was built and what a further one needs.

## Mismatch cards

Each instance draws its mismatch once, so N equal instances in parallel or in series average it as 1 / sqrt(N).
The HBT's area draw is the same whatever its Nx, and only more instances reduce it. The r3_cmc resistor scales
rsh by smm_rsh / sqrt(W L) (in %, with um), W by smm_w / sqrt(L) and L by smm_l / sqrt(W). The MOS card divides
the threshold and current-factor sigmas by sqrt(W L).

| device | library | card parameters | sigma of one unit here |
|---|---|---|---|
| npn13G2 | sg13g2_hbt_mod_mismatch.lib | qarea = agauss(1, 0.1, 1) with mm_ok = 1, the VBIC area | 10 % of Is, VT x 0.1 = 2.59 mV of VBE |
| rsil | resistors_mod_mismatch.lib | smm_rsh = 1.2, smm_w = 0.01, smm_l = 0.01 | 0.25 % for 0.5 x 110 um |
| rppd | resistors_mod_mismatch.lib | smm_rsh = 1.5, smm_w = 0.01, smm_l = 0.01 | 0.14 % for a 6 x 20.87 um tap unit |
| rhigh | resistors_mod_mismatch.lib | smm_rsh = 5, smm_w = 0.01, smm_l = 0.01 | 0.61 % for 1 x 73 um |
| sg13_hv_pmos | sg13g2_moshv_mismatch.lib | sg13g2_hv_pmos_delvto_mm = 0.0045, _factuo_mm = 0.004, _dw_mm = _dl_mm = 3e-9 | 0.18 % of current by hand at gm/Id = 3.1 /V, 0.20 % in 200 seeds of two 8/8 um units at 5 uA |

## Sensitivities

A relative error e of Delta VBE, from Q1 and Q2 or from the A : B ratio, scales the loop's current. It moves
VBG's PTAT part and the VBE of Q3 and Q4 (by VT e), and being PTAT it moves the slope too. The by-hand runs are
operating points of scratch decks (not in the repository) with bgr_core and trim_dac at code 16 from `analog/`,
the mirror as ideal sources in the ratios above, and an ideal amplifier around the rhigh Rin and Rf. A DC sweep
of the current finds the loop's point where VA equals VB at -40, 27 and 85 C. Errors were injected as PTAT VBE
shifts and branch-current steps, and for the mirror's seeds its 12 PMOS units from bgr_bias replaced the sources
on a swept gate.

| quantity | hand analysis | by-hand run |
|---|---|---|
| Delta VBE | VT ln 8 = 53.8 mV | 55.06 mV |
| d VBG / d e | 0.981 x (4 R2/R1 x 53.8 mV + VT) = 0.444 V, with 4 R2/R1 = 7.93 | 0.455 V |
| d VTEMP / d VBG | (1 + G) x = 8.34 | 8.31 |
| d VTEMP / d VBE4 | -G = -11 | -10.96 |
| d VTEMP / d e | 8.34 x 0.444 V - 11 VT = 3.42 V | 3.49 V |
| relative slope change per e | 3.42 V / (300 K x 14.0 mV/C) = 0.81 | 0.81 |
| relative change of the step (1 + G) VBG dx / S per e | 0.444 / 1.069 - 0.81 = -0.40 | -0.38 |

## The earlier core, Q1 of 8 units

Hand rows take the card sigmas with the run's sensitivities. Run rows switch on one card alone, with seeds 1 to
N fixed by `.option seed`.

| contributor | Delta VBE | VBG | VTEMP at 27 C | slope | trim step | after trim, -40 / 85 C | source |
|---|---|---|---|---|---|---|---|
| Q1 and Q2, 8 and 64 units | 0.97 mV, 1.80 % | 8.2 mV | 62.8 mV, 4.5 C | 1.46 % | 0.69 % | | hand |
| Q3, 32 units | | 0.45 mV | 3.7 mV | 0.09 % | 0.04 % | | hand |
| Q4, 8 units | | | 10.0 mV, 0.72 C | 0.24 % | 0.24 % | | hand |
| every HBT | 0.98 mV, 1.78 % | 8.1 mV | 62.4 mV, 4.46 C | 1.52 % | 0.78 % | 1.02 / 0.89 C | run, 200 seeds |
| mirror A, B, C, D | 0.14 % | 1.6 mV | 12.4 mV, 0.89 C | 0.15 % | 0.07 % | 0.10 / 0.09 C | run, 100 seeds |
| R1 and R2 | | 0.51 mV | 4.0 mV | 0.10 % | | | hand |
| Rf over Rin, 0.45 % | | | 2.0 mV | 0.44 % | | | hand |
| trim string, VREF / VBG 0.018 % | | | 1.6 mV | | 0.14 % a step | | hand |
| every resistor | | 0.52 mV | 4.8 mV, 0.34 C | 0.47 % | 0.06 % | 0.32 / 0.27 C | run, 100 seeds |
| VTEMP stage pair and load, 1.58 mV | | | 19.0 mV, 1.36 C | | | 0 | VTEMP stage, Offset, 500 seeds |
| loop amplifier, chopped, 0.011 mV | 0.02 % | 0.1 mV | 0.7 mV | | | 0 | datasheet, 30 seeds at slow |
| total | 1.8 % | 8.3 mV | 67 mV, 4.8 C | 1.6 % | 0.8 %, 0.006 C | 1.08 / 0.93 C | runs and records |

By hand the mirror gives 11.4 mV and 0.28 % of slope, assuming a ratio error that holds over temperature, and
the run shows the PMOS ratio error shrinking as it warms. About 85 % of the untrimmed variance is the pair's.
The total agrees with the 4.9 C that 30 seeds of the full macro gave on this core (Trim over seeds, attempt 2),
and it leaves about 1 % of parts beyond the +-12.4 C that 32 codes reach. The step's 0.8 % is 0.006 C a step and
0.19 C on the 31-step span, which must stay between 24.0 and 24.8 C.

The trim scales VREF with VBG and so adds a flat offset. It removes every error at 27 C, but the PTAT errors
also tilt the slope, and the tilt stays after trim (read from the same runs as slope error times the distance
from 27 C). Three sigma at -40 C is 3.2 C, beyond +-3.0 C before the trim's own +-0.39 C of quantization.

## Candidate changes

Everything but the pair adds 25.5 mV. A 2.5 C (35 mV) untrimmed sigma therefore leaves the pair 23.9 mV, which
is 0.69 % of Delta VBE. With 0.8 % the total is still 2.7 C. The sizes below aim at 0.69 %, by hand analysis
with the runs' coefficients.

(a) Q1 at p times Q2's current gives e = 0.1 sqrt(1/N1 + 1/N2) / ln 8p. Mirror A takes p units, and R1 grows by
ln 8p / ln 8 so that the loop's current and R2 stay. With the earlier 8 and 64 units, 0.8 % needs p = 14 and 0.69 %
about p = 30, which puts 70 to 150 uA into Q1, so a practical p needs more units too. A by-hand run at p = 4
(mirror A at four times, R1 raised by 5/3 with a series resistor of rsil's tempco) gave 91.8 mV of Delta VBE and
3.47 V of VTEMP per unit e, as today.

| p | Q1, Q2 units | Delta VBE | VTEMP at 27 C | added HBTs | added current |
|---|---|---|---|---|---|
| 4 | 16, 128 | 0.77 % | 2.60 C | 72 | 15 uA |
| 4 | 20, 160 | 0.68 % | 2.45 C | 108 | 15 uA |
| 6 | 16, 128 | 0.69 % | 2.45 C | 72 | 25 uA |
| 8 | 16, 128 | 0.64 % | 2.37 C | 72 | 35 uA |

(b) More units at 1 : 8 give e = 0.1 sqrt(9 / (8 N1)) / ln 8. 0.8 % needs Q1 of 41 and Q2 of 328 units (2.70 C),
and 0.69 % needs 56 and 448 (2.49 C).

(c) A trim on the PTAT term can take the loop amplifier's VB input from one of 32 Kelvin taps along R1 through
the switch tree. In a by-hand run 1 % more R1 moved VTEMP by 27.2, 35.2 and 42.3 mV at -40, 27 and 85 C, in
proportion to T, so a 0.78 C step is 0.315 % of R1. It removes the tilt, because a PTAT error is then cancelled
at every temperature, and the HBTs' error after trim falls to 0.03 C. The flat VTEMP stage offset becomes a tilt
instead, 0.30 C at -40 C and 0.26 C at 85 C. Delta VBE and the untrimmed spread are unchanged. One sigma of
Delta VBE moved this step by 0.38 %, against 0.69 % today, and with Q4 and the tap units (about 0.3 % for a 2 by
10 um rsil unit) it spreads by 0.5 %.

| change | Delta VBE | VBG | VTEMP at 27 C | slope | trim step | after trim, -40 / 85 C |
|---|---|---|---|---|---|---|
| earlier core | 1.8 % | 8.3 mV | 4.8 C | 1.6 % | 0.8 % | 1.08 / 0.93 C |
| built: Q1 of 32 at p = 4, Q2 of 64 | 1.04 % | 4.6 mV | 3.1 C | 0.84 % | 0.42 % | 0.69 / 0.59 C |
| (a) p = 6, 16 and 128 units | 0.69 % | 3.5 mV | 2.45 C | 0.79 % | 0.39 % | 0.53 / 0.46 C |
| (b) 56 and 448 units | 0.68 % | 3.6 mV | 2.49 C | 0.78 % | 0.39 % | 0.52 / 0.45 C |
| (c) PTAT trim | 1.8 % | 8.3 mV | 4.8 C | 1.6 % | 0.5 % | 0.43 / 0.37 C |
| (a) with (c) | 0.69 % | 3.5 mV | 2.45 C | 0.79 % | 0.4 % | 0.43 / 0.37 C |

## The change built

Q1 of 32 units at four times Q2's current keeps the density ratio at 8, so Delta VBE, R1, R2 and every node of
the core stay where they were, and only Q1's share of the area error falls: e = 0.1 sqrt(1/32 + 1/64) / ln 8 =
1.04 %. It costs 24 more HBTs (144 with the dummies, a 12 x 12 array in the same outline), three more mirror
units and 15 uA, and it reaches neither aim. By hand with the runs' coefficients:

| contributor | Delta VBE | VBG | VTEMP at 27 C | slope | trim step | after trim, -40 / 85 C |
|---|---|---|---|---|---|---|
| Q1 and Q2, 32 and 64 units | 0.56 mV, 1.04 % | 4.6 mV | 35.6 mV, 2.5 C | 0.84 % | 0.42 % | 0.60 / 0.52 C |
| every other contributor, as above | | | 25.5 mV | | | 0.33 / 0.28 C |
| total | 1.04 % | 4.6 mV | 43.8 mV, 3.1 C | 0.84 % | 0.42 % | 0.69 / 0.59 C |

## What a further change needs

| change | HBT instances, 120 in the earlier core with 8 dummies | added current | layout and other costs | use |
|---|---|---|---|---|
| (a) p = 6, Q1 of 16, Q2 of 128 | 192, 1.6 times | 25 uA, to about 134 uA | array from 10 x 12 to about 14 x 14 cells, R1 of 13 units, mirror A of 6 units, VA up by VT ln 6 (36 mV at -40 C) at the loop amplifier's input | the next attempt: both aims met by hand |
| (b) Q1 of 56, Q2 of 448 | 552, 4.6 times | none | array of about 4.6 times the area | no, for CI time, 41 minutes in the last CI against a 45-minute aim (`run_times.md`) |
| (c) PTAT trim | 120 | none | 31 tap units of about 34 ohm in R1 and VREF from a fixed divider. The 62-switch tree moves before the loop amplifier's chopper, so offset and ripple must be run again. The step follows T (0.61 C at -40 C, 0.94 C at 85 C), and VBG moves by up to +-22 mV over the codes. | after (a), if the error after trim must fall below 0.5 C |

After (a) the largest terms are the VTEMP stage's offset (19 mV), the mirror and Q4 (10 mV each). Candidates
(a) to (c) have not been run beyond the operating points named here; the change built has its record in
`trim_seeds.md`.
