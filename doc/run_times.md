# Run times

CI (`.ci/run`) builds the sequencer, its co-simulation model and the drawn core, runs the tests, and then
`signoff run` on the two drawn blocks and on `signoff/thermo.toml`. On this 8-core machine the last is
almost all of the time. Every ngspice run uses one thread, every bench runs one ngspice or Icarus process
at a time, and signoff starts the benches in the order of the rows, the locked rows first, so the wake
benches start only once the 120 settled runs of `ripple` and `offset` are under way.

## The last CI

`.ci/run` on commit c140eaa, in a fresh clone with an empty HOME and `../shared` beside it, took 3412 s (57
minutes), exit 0, 153 tests passed, SIGNOFF OPEN on `signoff/thermo.toml` (46 of 47 rows), SIGNOFF PASS on
bgr_core and SIGNOFF PASS on chop_ota. The spec check of `signoff/thermo.toml` took 2879 s and its planted faults 512 s. The commit
runs the same decks as c2c89c2 and only moves the whole bench's d_cosim swap into `benches/attempt.py`. That
is over the 45-minute aim, and `ci_time` stands in `signoff/pending` with three attempts:

| attempt | commit | what changed | wall time | spec check | faults | CPU of the spec benches | Newton iterations |
|---|---|---|---|---|---|---|---|
| 1 | 48219b9 | ripple and offset at a reltol of 1e-3 first; each start-up case a bench of its own | 5298 s | 4380 s | 887 s | about 33900 s | not summed |
| 2 | e483774 | settled runs from the mean of the two held phases, 138 and 154 us; every settled and wake bench at 1e-3 first | 4197 s | 3364 s | 805 s | 23230 s | 7.36 M |
| 3 | c2c89c2 | ripple, offset and active end at 122 us | 4020 s | 3518 s | 465 s | 24199 s | 6.95 M |
| 3, again | c140eaa | the same decks | 3412 s | 2879 s | 512 s | 19849 s | 6.95 M |

The third attempt cut the Newton iterations of `ripple` by 12 % and of `offset` by 10 %, but the machine ran
slower during its settled benches: `tempco` and `trim27`, unchanged, took the same iterations as in the
second and 21 and 19 % more CPU. What is left, read from these runs: the locked rows go first, so the wake
benches, with runs of up to 11 minutes (`whole` at slow, at 1e-4), start only after the 120 settled runs;
the planted fault on the trim switches runs the model bench again, whose five temperature runs at typ take
most of its time; and stalled attempts still take about a seventh of the CPU.

## One run of each bench

From the `.ci/run` of c140eaa above, read from each run's `rusage all` (the model, seqtb and the start-up benches hold
several ngspice runs; the table gives the largest and the sum). CPU times are for eight processes sharing
the machine; a stalled attempt counts with the CPU it took until it stalled.

Made by `python3 doc/run_usage.py build/signoff/thermo/spec` in the clone of c140eaa.

| bench | ngspice runs | stalled attempts | CPU in all | largest run | its CPU | accepted | rejected | iterations |
|---|---|---|---|---|---|---|---|---|
| active | 1 | 0 | 63 s | typ/attempt_1.log | 63 s | 3104 | 973 | 19 k |
| clkgen | 3 | 0 | 33 s | typ/run.log | 12 s | 32855 | 366 | 69 k |
| downshift | 3 | 0 | 8 s | fast/run.log | 3 s | 3400 | 435 | 12 k |
| flow | 0 | | | no ngspice run | | | | |
| loopstep | 13 | 10 | 1759 s | slow/attempt_7.log | 273 s | 21505 | 5775 | 94 k |
| lvlshift | 5 | 0 | 10 s | slow/run.log | 2 s | 20302 | 149 | 42 k |
| model | 19 | 5 | 885 s | typ/tempco_-40/tempco_4.log | 129 s | 8923 | 3022 | 42 k |
| offset | 38 | 8 | 1894 s | slow_sample_29/attempt_2.log | 67 s | 3214 | 1013 | 23 k |
| offset_duty | 4 | 0 | 293 s | slow_duty_0.49_sample_2/attempt_1.log | 86 s | 3252 | 1043 | 23 k |
| pd | 3 | 0 | 66 s | fast/run.log | 23 s | 952 | 32 | 3 k |
| ripple | 119 | 29 | 6053 s | typ_sample_26/attempt_4.log | 91 s | 6866 | 2268 | 32 k |
| seqtb | 3 | 0 | 105 s | typ/offset/model_offset_1.log | 62 s | 3104 | 973 | 19 k |
| startup | 10 | 4 | 1963 s | slow/vdd_fast/startup_2.log | 360 s | 19580 | 6413 | 90 k |
| startup_dvdd_last | 9 | 6 | 1740 s | slow/dvdd_last/startup_4.log | 654 s | 39946 | 12345 | 167 k |
| startup_low_current | 3 | 0 | 625 s | slow/low_current/startup_1.log | 240 s | 11357 | 3736 | 56 k |
| startup_ramp | 2 | 0 | 927 s | slow/vdd_slow/startup_1.log | 498 s | 29993 | 7879 | 126 k |
| tempco | 22 | 7 | 1071 s | typ/tempco_-40_4.log | 96 s | 8923 | 3022 | 42 k |
| trim27 | 17 | 5 | 796 s | slow/search_1.log | 78 s | 5102 | 1453 | 33 k |
| trim_units | 30 | 0 | 2 s | typ_sample_15/run.log | 0 s | 0 | 0 | 0 k |
| vtemp_ac | 3 | 0 | 7 s | slow/run.log | 3 s | 0 | 0 | 2 k |
| whole | 9 | 6 | 1549 s | slow/attempt_4.log | 600 s | 39200 | 12124 | 163 k |

No stimulus runs twice but one. The start-up bench's wake from PD, the whole bench's stimulus, ends once the
core has reached its operating point (165 us). The model bench at typ still repeats the tempco bench's five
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
