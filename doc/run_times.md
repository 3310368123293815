# Run times

CI (`.ci/run`) builds the sequencer, its co-simulation model and the drawn core, runs the tests, and then
`signoff run` on the two drawn blocks and on `signoff/thermo.toml`. On this 8-core machine the last is
almost all of the time. Every ngspice run uses one thread, every bench runs one ngspice or Icarus process
at a time, and signoff starts the benches in the order of the rows, the locked rows first. The long wake
cases stand first among the project rows for that reason.

## The last CI

`.ci/run` on commit 48219b9, in a fresh clone with an empty HOME and `../shared` beside it, took 5298 s (88 minutes), exit 0, SIGNOFF OPEN on `signoff/thermo.toml`, SIGNOFF PASS on bgr_core and SIGNOFF PASS on chop_ota. The spec check of `signoff/thermo.toml` took 4380 s and its planted faults followed (3 of 3 items passed, 887 s). That is over the 45-minute aim, and the item `ci_time` stands in `signoff/pending`. The 90 ripple and 30 offset runs, with their stalled first attempts, take nearly half of the CPU time, and the wake cases more than a quarter.

## One run of each bench

From the `.ci/run` above, read from each run's `rusage all` (the model, seqtb and the start-up benches hold
several ngspice runs; the table gives the largest and the sum). CPU times are for eight processes sharing
the machine.

| bench | ngspice runs | stalled attempts | CPU in all | largest run | its CPU | accepted | rejected | iterations |
|---|---|---|---|---|---|---|---|---|
| active | 1 | 0 | 167 s | typ/attempt_1.log | 167 s | 11457 | 3865 | 52 k |
| clkgen | 3 | 0 | 33 s | typ/run.log | 12 s | 32855 | 366 | 69 k |
| downshift | 3 | 0 | 8 s | typ/run.log | 3 s | 3387 | 407 | 13 k |
| flow | 0 | | | no ngspice run: the OpenROAD flow and OpenSTA | | | | |
| loopstep | 8 | 5 | 1713 s | slow/attempt_4.log | 299 s | 21505 | 5775 | 94 k |
| lvlshift | 5 | 0 | 11 s | slow/run.log | 2 s | 20302 | 149 | 42 k |
| model | 16 | 2 | 1494 s | slow/offset/model_offset_2.log | 188 s | 11580 | 4126 | 54 k |
| offset | 38 | 8 | 4411 s | slow_sample_28/attempt_2.log | 210 s | 11620 | 4044 | 54 k |
| offset_duty | 5 | 1 | 580 s | slow_duty_0.51_sample_1/attempt_2.log | 178 s | 11586 | 4072 | 54 k |
| pd | 3 | 0 | 76 s | typ/run.log | 26 s | 942 | 28 | 3 k |
| ripple | 121 | 31 | 11438 s | typ_sample_5/attempt_3.log | 184 s | 12345 | 3664 | 53 k |
| seqtb | 3 | 0 | 160 s | typ/offset/model_offset_1.log | 111 s | 5162 | 1615 | 31 k |
| startup | 6 | 0 | 2947 s | typ/vdd_fast/startup_1.log | 691 s | 39802 | 12124 | 163 k |
| startup_dvdd_last | 3 | 0 | 1987 s | slow/dvdd_last/startup_1.log | 687 s | 39946 | 12345 | 167 k |
| startup_low_current | 3 | 0 | 1060 s | slow/low_current/startup_1.log | 368 s | 22949 | 7056 | 96 k |
| startup_ramp | 2 | 0 | 1654 s | slow/vdd_slow/startup_1.log | 894 s | 54391 | 15370 | 214 k |
| tempco | 16 | 1 | 2615 s | slow/tempco_-40_1.log | 192 s | 11593 | 4011 | 56 k |
| trim27 | 17 | 5 | 1685 s | slow/search_1.log | 187 s | 11384 | 4009 | 53 k |
| trim_units | 30 | 0 | 2 s | typ_sample_24/run.log | 0 s | 0 | 0 | 0 k |
| vtemp_ac | 3 | 0 | 10 s | slow/run.log | 4 s | 0 | 0 | 2 k |
| whole | 3 | 0 | 1857 s | slow/run.log | 649 s | 39200 | 12124 | 163 k |

No stimulus runs twice but one. The start-up bench's wake from PD, the whole bench's stimulus, ends once the
core has reached its operating point (165 us). The model bench at typ still repeats the tempco bench's five
runs at typ for its agreement row, because a bench can't read another bench's results in signoff; that is
about 1000 s of CPU.

## Tolerance and run length

The ripple and offset decks run their first attempt at a reltol of 1e-3 and fall back to the project's 1e-4
if that attempt stalls (`benches/attempt.py`). The figures were compared on the same seeds, by hand on this
tree (schematic blocks with the extracted core), with the waveforms cut at the decks' 201 us:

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

A reltol of 1e-3 for every bench was tried and left out: the tempco run at 27 C at fast, trim27's trimmed
run at 27 C at fast and seqtb's unchopped wake each stalled in all four attempts, and the whole-circuit run,
which has no second attempt, stalled at typ and slow within 1 us of PD falling.

The model's unchopped wake run was lengthened from 305 to 405 us, because at slow its last four periods
still moved 0.22 mV from the four before, beyond its 0.14 mV tolerance, in the `.ci/run` of 586d2c9; at
405 us they moved 0.004 mV and gave a settling lag of 43.6 us (the next `.ci/run`). The run is unchopped and
takes under 10 s. The lag shapes only the model's wake, which `seqtb` checks against READY.

The run lengths of the settled benches stay at 201 us. The ripple and offset runs above settle by then at
every corner: the drift of the last four periods against the four before was at most 0.11 mV on VTEMP
(slow, seed 1) and 1.1 uV on the offset, and the ripple read at 273 us moved from the 201 us figure by at
most 0.001 mV at 1e-4.

## Earlier CIs

| commit | wall time | what set it |
|---|---|---|
| baf0dd3 | 1536 s | settled benches only |
| 3945027 | 4727 s | wake runs of 1.0 to 1.7 ms, READY after 100 periods |
| 1e6ba4a | 6665 s | the same, with the model, the sequencer's bench and the flow, and the start-up cases side by side on 13 processes |
