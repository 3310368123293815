# Run times

CI (`.ci/run`) builds the sequencer, its co-simulation model and the drawn core, runs the tests, and then
`signoff run` on the two drawn blocks and on `signoff/thermo.toml`. On this 8-core machine the last is
almost all of the time. Every ngspice run uses one thread, every bench runs one ngspice or Icarus process
at a time, and signoff starts the benches in the order of the rows, the locked rows first. The long wake
cases stand first among the project rows for that reason.

## The last CI

RESULT_CI

## One run of each bench

From the `.ci/run` above, read from each run's `rusage all` (the model, seqtb and the start-up benches hold
several ngspice runs; the table gives the largest and the sum). CPU times are for eight processes sharing
the machine.

RESULT_BENCHES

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
