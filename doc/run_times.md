# Run times

CI (`.ci/run`) builds the sequencer, its co-simulation model and the drawn core, runs the tests, and then
`signoff run` on the two drawn blocks and on `signoff/thermo.toml`. On this 8-core machine the last is
almost all of the time. Every ngspice run uses one thread, every bench runs one ngspice or Icarus process
at a time, and signoff starts the benches in the order of the rows, the locked rows first, so the wake
benches start only once the 120 settled runs of `ripple` and `offset` are under way.

## The last CI

`.ci/run` on commit d83017f, in a fresh clone of main with an empty HOME and `../shared` beside it, took 3431 s
(57 minutes), exit 0, 191 tests passed, SIGNOFF OPEN on `signoff/thermo.toml` (50 of 54 rows, the four others
listed in `signoff/pending`, planted faults 3 of 3), SIGNOFF PASS on bgr_core and on chop_ota. The spec check
took 2978 s and the planted faults 427 s; the spec benches took 19458 s of CPU in 326 ngspice runs, 83 of them
stalled attempts. That misses the 45-minute aim by 731 s, and `ci_time` stands in `signoff/pending`. The
design is that of 9eee215, whose run took 3356 s; only documents changed between them.

`sequence_together` sets the end of the spec check. Read from the files of each bench's run folder in that
clone, it started 28.7 minutes into the check, once the locked rows' 150 runs had taken the first workers,
and ended at 49.6 minutes, the check's end, with only the supply benches still beside it. Its first three
attempts stalled on the core's HBT x23 at 447, 605 and 597 us, with VDD and DVDD still low in their ramps,
and the fourth, at the project's reltol of 1e-4, took 1117 s of CPU for the whole 1489 us. The next latest
benches ended at 48.5 minutes (`supply_ripple` at typ) and 43.4 minutes (`supply_step`).

Packing alone would not bring the run within the aim: the spec benches' 19458 s of CPU are 41 minutes on eight
cores, and the planted faults add 427 s. Cutting has to come first, before any bench is added: the stalled
attempts, three of them the cause of `sequence_together`'s length, then the supply benches, which could share
one run a corner and its settling.

## Costs of the changes since eb20b59

Each from `rusage all` of one `signoff sim` run of the bench on this tree, CPU on a machine loaded with up to
eight ngspice runs, summed over the runner's attempts; the before column is the `.ci/run` of eb20b59.

| bench, run | change | before | after |
|---|---|---|---|
| startup_ramp, slow and fast, 1 ms ramp with PD low | removed; its stimuli become the power sequences below | 942 s in all | |
| sequence_pd_in_ramp, slow | new: PD falling 700 us into a 1 ms ramp, run to 1571 us (1489 us now) | | 735 s, one attempt |
| sequence_together, slow | new: both supplies ramping over 1 ms, run to 1571 us (1489 us now) | | 1382 s, three stalled attempts and one at a reltol of 1e-4 |
| sequence_dvdd_low, fast | new: DVDD at 1.08 V, 1 ms ramp, run to 1278 us | | 584 s, one attempt |
| startup, every corner, 10 us ramp | ends at 360 us, was 530 us, since it takes the short count | 383 s at slow | 299 s at slow at 360 us (second attempt) |
| whole, every corner | PD falls at 3.5 us, the earliest phase against CLK, same run length | | 314 s at typ, one stalled attempt |
| supply_ripple, every corner | new: 10 kHz tone from 122 to 322 us | | 385 s typ, 120 s slow, 285 s fast |
| supply_step, every corner | new: 0.3 V step at 122 us and back at 226 us, run to 330 us | | 159 s typ, 138 s slow, 124 s fast |

Together these add about 2600 s of CPU to the spec check, against the 4 minutes by which the last CI met its
aim.

## Costs of the changes since c140eaa

Each from `rusage all` of one run, the `.ci/run` of c140eaa before and that of d10557f after, CPU on a loaded
machine:

| bench, run | change | before | after |
|---|---|---|---|
| startup_ramp, slow, 1 ms ramp | ends 560 us after VDD passes 2.3 V, was 340 us (1417 us, was 1197 us); core of 144 HBTs | 498 s, 126 k iterations | 517 s (second attempt), 181 k iterations |
| startup, slow, 10 us VDD ramp | ends at 530 us, was 360 us, for the count of 50 | 360 s, 90 k iterations | 383 s, 135 k iterations |
| startup, every corner, PD case | ends at 200 us, was 165 us | in the bench's 1963 s | in the bench's 1526 s |
| trim27, every corner | the search run also writes the string's 32 taps | 796 s in all | 755 s in all |
| whole, slow | core of 144 HBTs | 600 s, 163 k iterations | 436 s, 163 k iterations |

## One run of each bench

From the `.ci/run` of d83017f above, read from each run's `rusage all` (the model, seqtb and the start-up benches hold
several ngspice runs; the table gives the largest and the sum). CPU times are for eight processes sharing
the machine; a stalled attempt counts with the CPU it took until it stalled.

Made by `python3 doc/run_usage.py build/signoff/thermo/spec` in the clone of d83017f.

| bench | ngspice runs | stalled attempts | CPU in all | largest run | its CPU | accepted | rejected | iterations |
|---|---|---|---|---|---|---|---|---|
| active | 1 | 0 | 47 s | typ/attempt_1.log | 47 s | 3104 | 973 | 19 k |
| clkgen | 3 | 0 | 28 s | fast/run.log | 9 s | 32839 | 364 | 69 k |
| downshift | 3 | 0 | 7 s | slow/run.log | 2 s | 3344 | 386 | 13 k |
| flow | 0 | | | no ngspice run | | | | |
| loopstep | 6 | 3 | 502 s | typ/attempt_2.log | 114 s | 7624 | 2484 | 50 k |
| lvlshift | 5 | 0 | 9 s | typ/run.log | 2 s | 20328 | 157 | 42 k |
| model | 17 | 3 | 598 s | typ/tempco_85/tempco_2.log | 71 s | 4026 | 1369 | 25 k |
| offset | 41 | 11 | 2013 s | slow_sample_6/attempt_4.log | 87 s | 6975 | 2433 | 33 k |
| offset_duty | 4 | 0 | 239 s | slow_duty_0.51_sample_2/attempt_1.log | 76 s | 3362 | 1065 | 25 k |
| pd | 3 | 0 | 140 s | fast/run.log | 55 s | 1252 | 167 | 6 k |
| ripple | 122 | 32 | 5626 s | typ_sample_21/attempt_4.log | 83 s | 6928 | 2389 | 32 k |
| seqtb | 3 | 0 | 81 s | typ/offset/model_offset_1.log | 47 s | 3104 | 973 | 19 k |
| sequence_dvdd_low | 1 | 0 | 541 s | fast/dvdd_low/startup_1.log | 541 s | 41914 | 11442 | 171 k |
| sequence_pd_in_ramp | 1 | 0 | 656 s | slow/pd_in_ramp/startup_1.log | 656 s | 47127 | 13627 | 209 k |
| sequence_together | 4 | 3 | 1247 s | slow/together/startup_4.log | 1117 s | 91471 | 27013 | 368 k |
| startup | 10 | 4 | 1636 s | slow/pd/startup_4.log | 299 s | 22671 | 7062 | 95 k |
| startup_dvdd_last | 10 | 7 | 1184 s | typ/dvdd_last/startup_4.log | 487 s | 39280 | 11926 | 162 k |
| startup_low_current | 6 | 3 | 663 s | slow/low_current/startup_4.log | 298 s | 22980 | 7071 | 96 k |
| supply_ripple | 9 | 6 | 910 s | fast/attempt_4.log | 211 s | 17832 | 5822 | 81 k |
| supply_step | 5 | 2 | 484 s | fast/attempt_2.log | 148 s | 8689 | 2678 | 53 k |
| tempco | 19 | 4 | 1121 s | slow/tempco_27_1.log | 79 s | 3865 | 1096 | 25 k |
| trim27 | 16 | 4 | 900 s | slow/search_1.log | 92 s | 5102 | 1453 | 33 k |
| trim_units | 30 | 0 | 1 s | typ_sample_23/run.log | 0 s | 0 | 0 | 0 k |
| vtemp_ac | 3 | 0 | 7 s | typ/run.log | 3 s | 0 | 0 | 1 k |
| whole | 4 | 1 | 818 s | slow/attempt_1.log | 282 s | 19744 | 6526 | 95 k |

No stimulus runs twice but one. The start-up bench's wake from PD, the whole bench's stimulus, ends once the
core has reached its operating point (200 us). The model bench at typ still repeats the tempco bench's five
runs at typ for its agreement row, because a bench can't read another bench's results in signoff; that is
about 500 s of CPU, and the planted fault on the trim switches runs the model bench again after the spec
check.

## Start of the settled runs

The settled benches (`ripple`, `offset`, `offset_duty`, `active`, `tempco`, `trim27`, and the model's offset
and temperature runs) used to start from a 25 us preset with the loop closed through the start-up bypass
and the chopper held. The preset carried the amplifier's unchopped offset, 36 to 55 mV sigma on VTEMP
over the 30 ripple seeds at each corner, and the chopped loop took about 20 periods to remove it, so the
runs lasted 201 us. They now hold the loop in each chopper phase with the bypass closed, two operating
points, and start the transient with GATE, the filter's held sample, the amplifier output and its Miller
node at the mean of the two, with the first clock edge at 2 us, halfway through a phase
(`benches/awake_fixture.inc`, `benches/awake_start.inc`). The start is then within about 5 mV of the settled
VTEMP, the chopped residual offset times the loop's gain (ripple at slow without mismatch: 4.9 mV). The
unchopped offset is read from the first held operating point, the state the old preset's first microsecond
held. `ripple`, `offset` and `active` run 122 us, `tempco` 154 us for its 0.14 mV drift tolerance, and
`trim27` holds code 16 for 138 us before its code steps.

A start halfway through a phase matters: starting at a phase edge left the amplifier output half a chopper
triangle off, which kicked VTEMP to 8.2 mV from a start of 3.3 mV (slow, seed 16, by hand).

The figures before are those of the `.ci/run` of b18e4f0, which a restart of the machine stopped at its wake
benches after its settled benches had finished (same design; ripple and offset at a reltol of 1e-3 first,
the others at 1e-4). The figures after come from `signoff sim` of each bench at each corner on the tree of
commit e483774, 138 us runs at a reltol of 1e-3 first, with the drawn core and amplifier extracted as in CI.

| figure | corner | before | after | largest move | a tenth of the margin |
|---|---|---|---|---|---|
| ripple, 30 seeds | typ | 0.163 to 0.267 mV | 0.163 to 0.267 mV | 0.0051 mV | 0.069 mV |
| ripple, 30 seeds | slow | 0.029 to 0.139 mV | 0.030 to 0.140 mV | 0.0059 mV | 0.069 mV |
| ripple, 30 seeds | fast | 0.172 to 0.312 mV | 0.172 to 0.312 mV | 0.0032 mV | 0.069 mV |
| chopped offset, 30 seeds | slow | -0.138 to -0.070 mV (3 sigma) | -0.138 to -0.071 mV | 4.3 uV | 16 uV |
| sensitivity | typ | 14.0638 mV/C | 14.064 mV/C | 0.0002 mV/C | 0.032 mV/C |
| sensitivity | slow | 14.0012 mV/C | 14.001 mV/C | 0.0002 mV/C | 0.032 mV/C |
| sensitivity | fast | 14.0978 mV/C | 14.097 mV/C | 0.0008 mV/C | 0.032 mV/C |
| temperature error after trim | typ | 1.2251 C | 1.2289 C | 0.0038 C | 0.177 C |
| temperature error after trim | slow | 0.8971 C | 0.8863 C | 0.0108 C | 0.177 C |
| temperature error after trim | fast | 0.7417 C | 0.7390 C | 0.0027 C | 0.177 C |
| active current | typ | 109.325 uA | 109.32 uA | 0.005 uA | 4.1 uA |

The cut from 138 to 122 us for `ripple`, `offset` and `active` was read from the same 138 us runs, ended at
each period boundary from 82 us on: at 122 us the ripple of the 90 seeds moved by at most 0.017 mV from its
138 us figure and the drift of VTEMP over the last eight periods was at most 0.31 mV against the bench's
0.5 mV; the offset of the 30 seeds moved by at most 0.8 uV, with drifts of at most 4.0 uV against 10 uV. At
114 us the VTEMP drift reached 0.44 mV, and at 106 us two seeds failed it, so 122 us was kept.

## Tolerance and run length

Every settled bench and every wake case runs its first attempts at a reltol of 1e-3: as it is, with 0.1 fF
on every node, and with a 0.1 us step limit; a run that stalls in all three goes on at the project's 1e-4
(`benches/attempt.py`). A stall costs the CPU up to the point where it happened, and it moves with any
change of step, so the second attempt completed 38 of the 55 runs whose first stalled in the `.ci/run` of
e483774. The ripple and offset decks came first, in the earlier session, and were compared on the same
seeds, by hand (schematic blocks with the extracted core), with the waveforms cut at the decks' 201 us:

| bench, corner, seed | figure at 1e-4 | figure at 1e-3 | move | a tenth of the margin |
|---|---|---|---|---|
| ripple, typ, 1 | 0.1653 mV | 0.1657 mV | 0.0004 mV | 0.074 mV |
| ripple, typ, 2 | 0.2280 mV | 0.2264 mV | 0.0016 mV | 0.074 mV |
| ripple, slow, 1 | 0.0294 mV | 0.0293 mV | 0.0001 mV | 0.074 mV |
| ripple, slow, 2 | 0.1179 mV | 0.1171 mV | 0.0008 mV | 0.074 mV |
| ripple, fast, 1 | 0.1936 mV | 0.1927 mV | 0.0009 mV | 0.074 mV |
| ripple, fast, 2 | 0.2615 mV | 0.2617 mV | 0.0002 mV | 0.074 mV |
| offset, slow, 1 | -0.0977 mV | -0.0995 mV | 1.8 uV | 16 uV |
| offset, slow, 2 | -0.1064 mV | -0.1110 mV | 4.6 uV | 16 uV |

The margins are those of the last CI before the change: ripple 0.26 mV against 1.0 mV, offset -0.137 mV
against 0.3 mV. The ripple runs at 1e-4 took 15.1 to 15.7 k accepted timepoints and 69 to 74 k Newton
iterations over 273 us, and at 1e-3 6.3 to 8.6 k and 37 to 52 k; the offset runs at 1e-3 took 34 to 38 k
iterations over 201 us against about 53 k at 1e-4. The ripple pairs drove CLK_G with a pulse source of the
same waveform as the fixture's pwl, both tolerances alike. Sensitivity, temperature error and wake do not
run these decks and did not move.

The others followed here. A reltol of 1e-3 in the project's options, for every run, had been tried and left
out, because runs with no fall-back stalled in every attempt; the loose attempts now come with their
fall-back. The figures at 1e-3 against those at 1e-4, each pair on the same stimulus (the settled benches
still with the 25 us preset), `signoff sim` by corner:

| bench, corner | figure at 1e-4 | figure at 1e-3 | move | a tenth of the margin |
|---|---|---|---|---|
| tempco sensitivity, typ | 14.0638 mV/C | 14.0654 mV/C | 0.0016 mV/C | 0.032 mV/C |
| tempco sensitivity, slow | 14.0012 mV/C | 14.0002 mV/C | 0.0010 mV/C | 0.032 mV/C |
| tempco sensitivity, fast | 14.0978 mV/C | 14.0972 mV/C | 0.0006 mV/C | 0.032 mV/C |
| trim27 temperature error, typ | 1.2251 C | 1.2296 C | 0.0045 C | 0.177 C |
| trim27 temperature error, slow | 0.8971 C | 0.8971 C | 0.0000 C | 0.177 C |
| trim27 temperature error, fast | 0.7417 C | 0.7371 C | 0.0046 C | 0.177 C |
| startup, typ, READY margin after the 10 us ramp | 104.02 us | 104.02 us | 0 | 10.4 us |
| whole, fast, READY margin | 120 us | 120.02 us | 0.02 us | 10 us |
| loopstep overshoot, typ | 0.0004 % | 0.067 % | 0.067 % | 1.5 % |

The 1e-4 figures of `tempco`, `trim27` and `loopstep` are those of the stopped `.ci/run` of b18e4f0, the
start-up bench's from a `signoff sim` at 1e-4, and the whole bench's at fast from the `.ci/run` of 48219b9.
`whole` at typ and slow stalls within 1 us of PD falling in all three loose attempts and runs at 1e-4, as
before; switching the tolerance in the middle of a run, by `stop`, `option` and `resume` after 20 us,
stalled at the switch. A READY margin's own margin is to its bound: 0 for the start-up cases and 20 us
for `wake_ready_margin`.

The model's unchopped wake run was lengthened from 305 to 405 us, because at slow its last four periods
still moved 0.22 mV from the four before, beyond its 0.14 mV tolerance, in the `.ci/run` of 586d2c9; at
405 us they moved 0.004 mV and gave a settling lag of 43.6 us (the next `.ci/run`). The run is unchopped and
takes under 10 s. The lag shapes only the model's wake, which `seqtb` checks against READY.

## Earlier CIs

| commit | wall time | what set it |
|---|---|---|
| baf0dd3 | 1536 s | settled benches only |
| 3945027 | 4727 s | wake runs of 1.0 to 1.7 ms, READY after 100 periods |
| 1e6ba4a | 6665 s | the same, with the model, the sequencer's bench and the flow, and the start-up cases side by side on 13 processes |
| 48219b9 | 5298 s | READY after 33 periods, each start-up case a bench; settled runs of 201 us from the 25 us preset, ripple and offset at 1e-3 first (spec 4380 s, faults 887 s) |
| e483774 | 4197 s | settled runs of 138 and 154 us from the mean of the two held phases, every settled and wake bench at 1e-3 first (spec 3364 s, faults 805 s) |
| c2c89c2 | 4020 s | ripple, offset and active at 122 us (spec 3518 s, faults 465 s) |
| c140eaa | 3412 s | the same decks on a faster machine: 6.95 M iterations in 19849 s of CPU (spec 2879 s, faults 512 s) |
