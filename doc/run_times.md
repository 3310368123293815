# Run times

Measured on this machine (8 cores) in the full ``signoff run signoff/thermo.toml`` made before the loop
amplifier's second offset attempt, from the run folders' file times. The spec check took 1652 s and the
whole run 27.6 minutes of wall time. Every ngspice run uses one thread.

| bench | runs | longest run | CPU time in all |
|---|---|---|---|
| ripple | 90 | 120 s | 7320 s |
| offset | 30 | 134 s | 2558 s |
| tempco | 3 | 399 s | 1177 s |
| trim27 | 3 | 250 s | 739 s |
| loopstep | 3 | 91 s | 264 s |
| active | 1 | 83 s | 83 s |
| pd | 3 | 16 s | 45 s |
| clkgen, downshift, lvlshift, trim_units, vtemp_ac | 44 | 9 s | 54 s |

``.ci/run`` on commit baf0dd3, in a fresh clone with an empty HOME, took 1536 s (25.6 minutes) of wall
time, of which the spec check took 1528 s. It ended SIGNOFF OPEN with 91 tests passed.

The wake benches were rebuilt afterwards on the Icarus sequencer. Their CPU times below come from single
`signoff sim` runs of the benches of commit 753011e, with up to twenty other ngspice runs sharing the
machine, so their wall times meant nothing. The whole run at typ is an earlier one of the same bench with
ideal supplies.

| bench | runs | CPU time of the longest run | CPU time in all |
|---|---|---|---|
| whole | 3 | 833 s (slow) | 2325 s |
| startup | 3, of three cases each | 675 s (slow) | 1918 s |

Together they add about 4200 s of CPU time, roughly nine minutes of wall time on 8 cores if the other
benches fill the cores around them.

`.ci/run` on commit 769cc62, in a fresh clone with an empty HOME, took 2653 s (44.2 minutes) of wall time,
of which the spec check took 2646 s, and ended SIGNOFF OPEN with 108 tests passed. The three whole-circuit
runs were started last and set the end. In that run the start-up bench failed on its first case at every
corner (`failure_cosim.md`), so its 1900 s of CPU time are not in it.

With the start-up bench mended, `.ci/run` on commit bf975da, in a fresh clone with an empty HOME, took
3196 s (53.3 minutes) of wall time, of which the spec check took 3189 s, and ended SIGNOFF OPEN with 108
tests passed. This is over the 30-minute target. The 90 ripple runs and the six wake runs (three whole,
three start-up of three cases each) are the largest costs.


`.ci/run` on commit 21f11a0, in a fresh clone with an empty HOME, started at 22:10 and had not ended at
23:15: the two drawn-block configurations and the tests had passed and every settled bench had ended, while
`whole`, `startup` and the 30-seed `trim27` were still running, with a load of about 18 on 8 cores. The
start-up bench runs its five cases as parallel ngspice processes, so each of its three corner runs, which
signoff counts as one worker, kept five cores busy; with `whole` and `trim27` beside them the machine was
oversubscribed about twofold. The 30-seed `trim27` alone took 80 minutes of wall time at two workers in a
by-hand run. The 30-minute target is far off; the start-up cases should run one after another, or signoff
should be given fewer workers beside them.

`.ci/run` on commit ce0c874 (core of eight-unit Q1, 120 HBTs), in a fresh clone with an empty HOME, started
at 02:53. The two drawn-block configurations and the 108 tests took about a minute. The spec check then ran
its benches in this order, from the run folders' file times:

| bench | runs | start | end |
|---|---|---|---|
| offset | 30 | 02:53 | 03:13 |
| tempco | 3 | 02:53 | 03:22 |
| trim27, corners | 3 | 02:53 | 03:01 |
| ripple | 90 | 03:11 | 03:40 |
| whole | 3 | 03:38 | 04:17 |
| active, pd, vtemp_ac, loopstep | 10 | 03:39 | 03:49 |
| block benches | 44 | 03:48 | 03:49 |
| startup | 3, of three cases two at a time | 03:40 | after 04:21 |
| startup_stress | 3, of two cases at once | 03:49 | after 04:22 |
| offset_duty | 4 | 04:16 | 04:23 |
| trim27, 30 seeds | 30 | 04:27 | |

Signoff starts the wake benches only after the settled ones, so the longest runs set the end: `whole`
took 39 minutes of wall time, and the start-up bench's 1 ms VDD ramp case, which runs for 1.95 ms of
circuit time, began only when its corner's first case ended. That case stalled once at 517 us at typ (an
HBT of Q2 at low current) and started again with the 0.1 fF shunt, and the tempco bench at fast stalled
twice at 85 C and was stopped by its 30-minute limit during the third attempt. With 120 HBTs instead of
25 the whole-circuit runs take about 1.5 times their earlier CPU time.

The benches were changed afterwards, not run again in CI: tempco runs each temperature as its own ngspice
run, the start-up bench starts its longest case first, and whole, tempco, trim27, startup and
startup_stress have limits of 90, 60, 60, 150 and 90 minutes. CI wall time is now about two hours, four
times the 30-minute target; the wake benches and the 30-seed trim run are what a shorter CI would have to
move to a make target.

That `.ci/run` of c7b525d in a fresh clone had not ended after two hours: the settled benches and the 30-seed
trim run, queued after them, kept the wake benches waiting, and the CI of that commit stopped at its limit.
Single `signoff sim` runs at typ of the same tree, one bench each with at most eight ngspice processes on
the machine, gave these CPU times:

| bench | simulated | CPU time |
|---|---|---|
| whole | 1.09 ms | 1161 s |
| startup, three cases | 0.87, 0.90 and 1.95 ms | 4128 s, with the 1 ms ramp stalled once at 517 us |
| startup_stress, two cases | 0.90 and 0.30 ms | 1249 s |
| tempco, five temperatures | 5 x 0.20 ms | 548 s, with -40 C stalled once at 9 us |
| trim27, nominal | 0.20 ms and 3 x 0.14 ms | 322 s |
| loopstep | 0.28 ms | 131 s |

The wake runs take about 1070 s of CPU a simulated millisecond and the settled ones about 540 s. Two changes
to the solver were tried on the first 150 us of the typical whole-circuit deck and left out: KLU in place of
Sparse took 580 s against 183 s, with 22228 timepoints against 17164 (it was 15 % faster on a settled deck),
and 1 ns edges on the sequencer's output bridges in place of 100 ps saved 2 % of the timepoints.

What changed instead (commit 4fc5692): the trim over 30 seeds, about 120 settled runs and a quarter of CI's
CPU time, is now `make trim_seeds`; `whole` ends at 1010 us, after the last READY time that the wake row can
pass; the 1 ms VDD ramp case ends at 1.7 ms, 120 us after the latest READY of the earlier runs (1580 us at
slow). A model of signoff's queue with these times, 20 % more at slow and fast, gave about 90 minutes on 8
cores, the 1 ms ramp case ending last.

`.ci/run` on commit 4fc5692, in a fresh clone with an empty HOME, took 6012 s (100 minutes) and ended
SIGNOFF OPEN with exit 0; the typical 1 ms ramp case, stalled once at 517 us and run again, ended last.
With that case left to slow and fast (commit 3945027, R6 names those corners), `.ci/run` in a fresh clone
with an empty HOME took 4727 s (79 minutes) and ended SIGNOFF OPEN with exit 0, 108 tests passed and both
drawn-block configurations SIGNOFF PASS.

The model, the sequencer's bench and the flow came next. Single `signoff sim` runs on commit 5243408, with
at most two other benches on the machine, took:

| bench | corners | wall time | processes |
|---|---|---|---|
| model | typ | 213 s | block runs, with the five transistor runs beside them |
| model | slow, fast | about 190 s each | one ngspice or Icarus run at a time |
| seqtb | typ only | 180 s | one |
| flow | none of its own | 82 s | the flow with `NUM_CORES=2`, then OpenSTA |
| noise | typ, by hand only | about 10 s | one |

At typical the model bench ran its five transistor runs one after another at first and took 804 s; side by
side with each other and with the block runs it takes 213 s. The two new faults rerun `seqtb` and the
model bench at every corner after the benches, about four minutes of wall time at the end of the run.

`signoff run signoff/thermo.toml --release` on commit 5243408, in a fresh clone and with nothing else on the
machine until its last ten minutes, took 6728 s: 6178 s for the spec check and 549 s for the faults, the
latter beside the start of a `.ci/run`. Every ngspice run was slower than in the `.ci/run` of 3945027
(a ripple run 150 s against 115 s), before any of the new benches had started. The start-up bench was
dispatched at 49 minutes and its slow corner ended last, at 103 minutes, with its PD case running alone for
the last nine; that commit still ran its cases two at a time.

`.ci/run` on commit 1e6ba4a, in a fresh clone with an empty HOME, took 6665 s (111 minutes) and ended with
exit 0: SIGNOFF PASS on `signoff/thermo.toml` (spec 40 of 40 rows in 6356 s, faults 3 of 3 in 278 s) and on
both drawn blocks, and 126 tests passed. Its first 50 minutes overlapped the fault runs of the release run
above. The start-up bench was dispatched at 51 minutes and ran its eight cases at once beside `whole` and
`startup_stress`, with thirteen ngspice processes on 8 cores at one look. This commit's CI is about 111
minutes here, far over the 30-minute target. The machine was slower than in 3945027's run (the release
run's ripple runs took 30 % longer), but how much of the 111 minutes that explains was not measured.
