# Crossings

The sign-off corners pair each MOS corner with its own supplies and passives: slow is ss, -40 C,
2.7 V and 1.08 V with resistors, capacitors and HBTs at wcs, and fast is ff, 85 C, 3.6 V and
1.32 V with them at bcs. Four allowed crossings fall between them, and `crossings/crossings.toml`
declares them as corners of its own. It lies outside `signoff/`, so CI does not run it, and it does
not include the locked limits, whose corners would add to its own. Its rows copy the project rows
of the benches it runs.

| corner | MOS | temp | VDD | DVDD | res, cap, hbt | what it stresses |
|---|---|---|---|---|---|---|
| cold_high_supply | ss | -40 C | 3.6 V | 1.08 V | wcs | weakest DVDD inputs against the strongest VDD pull-ups |
| hot_low_supply | ff | 85 C | 2.7 V | 1.32 V | bcs | strongest DVDD inputs against the weakest VDD side |
| fast_wcs_passives | ff | 85 C | 3.6 V | 1.32 V | wcs | fast transistors with slow passives |
| slow_bcs_passives | ss | -40 C | 2.7 V | 1.08 V | bcs | slow transistors with fast passives |

The two supply crossings keep the passives of the MOS corner they come from, so that they differ
from slow and fast only in the supplies.

## Benches

Each block runs in the shortest bench that exercises it:

| block | bench | rows held |
|---|---|---|
| lvlshift | lvlshift | flips >= 1, duty error <= 50 ns |
| downshift | downshift | cases >= 5, power-down current <= 20 nA |
| clkgen | clkgen | non-overlap >= 10 ns, edges <= 5 ns |
| trim_dac | trim_units | largest step <= 0.8 C, span >= 24 C, without mismatch |
| vtemp_amp | vtemp_ac | phase margin >= 45 deg |
| bgr_core, bgr_bias, chop_ota, sc_lpf | loopstep | overshoot <= 20 % |
| logic_switch (and the whole top in power-down) | pd | outputs <= 1 mV; current printed only |

The power-down current limit of 200 nA is the specification's at fast only, so here it is printed
as a stretch row and gates nothing. The whole-circuit benches (whole, startup) take 10 to 14 minutes
each and were not run at the crossings.

## Running

    ./crossings/run.sh

runs every bench at every crossing, one simulation at a time, as
`signoff sim crossings/crossings.toml BENCH --corner CORNER -j 2 --out build/signoff/crossings_BENCH_CORNER`,
writes everything to `build/signoff/crossings.log`, and exits non-zero if a run fails or a row is
missed or not measured. `BENCHES="..."` and `CORNERS="..."` narrow it. One sweep takes about
ten minutes, most of it loopstep.

## Results

All figures are from the schematic (ngspice 45, the kit's corner models, no wire loads), from one
run of `./crossings/run.sh` with the stacked `analog/downshift.spice`. It exited 1: every row was met
except `downshift_cases` at hot_low_supply. The downshift rows were then run again with the mended
detector, by `BENCHES=downshift ./crossings/run.sh`, which exited 0, and the downshift rows of the table give those figures.
The other benches were not run again.

| bench | figure | cold_high_supply | hot_low_supply | fast_wcs_passives | slow_bcs_passives |
|---|---|---|---|---|---|
| lvlshift | flips | 1 | 1 | 1 | 1 |
| lvlshift | delay_ns | 6.39 | 8.77 | 6.42 | 8.19 |
| lvlshift | duty_error_ns | 4.91 | 7.87 | 5.5 | 6.76 |
| lvlshift | i_static_na | 0.083 | 0.153 | 0.226 | 0.062 |
| downshift | cases_ok | 5 | 5 | 5 | 5 |
| downshift | i_pd_na | 0.371 | 0.370 | 0.476 | 0.287 |
| downshift | t_ok_us (after PD falls) | 3.95 | 6.79 | 5.73 | 4.35 |
| downshift | VDD at OK, 1 ms VDD ramp | 2.083 V | 2.492 V | 2.492 V | 2.082 V |
| downshift | DVDD at the detector trip, 1 ms DVDD ramp | 0.983 V | 0.895 V | 0.937 V | 0.913 V |
| downshift | DVDD 2 us before OK, 1 ms DVDD ramp | 0.993 V | 0.921 V | 0.958 V | 0.923 V |
| downshift | current with PD low | 2.08 uA | 5.30 uA | 4.27 uA | 2.15 uA |
| clkgen | nonoverlap_ns | 18.61 | 17.97 | 16.16 | 19.91 |
| clkgen | edge_ns | 1.51 | 1.71 | 1.33 | 1.82 |
| clkgen | i_pd_na | 12.3 | 8.2 | 15.7 | 5.8 |
| trim_units | step_max_C | 0.789 | 0.784 | 0.784 | 0.787 |
| trim_units | span_C | 24.29 | 24.30 | 24.25 | 24.35 |
| vtemp_ac | phase_margin_deg | 88.97 | 83.51 | 86.71 | 85.12 |
| vtemp_ac | crossover_hz | 61033 | 74776 | 57891 | 80532 |
| loopstep | overshoot_pct | 1.66 | 6.77 | 4.92 | 3.41 |
| loopstep | step_mV | -5.17 | -5.69 | -7.60 | -3.87 |
| pd | outputs_max_mV | 0.0105 | 0.0155 | 0.0130 | 0.0128 |
| pd | i_pd_nA | 2.31 | 9.31 | 11.51 | 1.76 |

Every loopstep run completed in its first attempt.

## downshift at hot_low_supply

Before the change, in the 1 ms DVDD ramp with VDD at 2.7 V, ff and 85 C, the DVDD detector (net
dvdd_low) tripped at 1785.2 us, with DVDD at 0.77 V, and OK rose with DVDD at 0.79 V 2 us before,
under the bench's 0.85 V floor. The detector's pull-up had its gate on VSS, so it followed VDD, and
the lowest VDD with the strongest NMOS pulled the trip down. The pull-up now adds to it a copy of a
reference current set by an NMOS on DVDD and 196 kohm of rhigh, which does not follow VDD. The trip is
0.895 V there and 0.983 V at cold_high_supply. `failure_crossing_downshift_trip.md` gives the cause,
the other pull-ups tried and the stall counts of the new block.
