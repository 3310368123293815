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
| startup | 3 | 138 s | 266 s (each stalls) |
| loopstep | 3 | 91 s | 264 s |
| active | 1 | 83 s | 83 s |
| whole | 3 | 30 s | 79 s (each stalls) |
| pd | 3 | 16 s | 45 s |
| clkgen, downshift, lvlshift, trim_units, vtemp_ac | 44 | 9 s | 54 s |

``.ci/run`` on commit baf0dd3, in a fresh clone with an empty HOME, took 1536 s (25.6 minutes) of wall
time, of which the spec check took 1528 s. It ended SIGNOFF OPEN with 91 tests passed.
