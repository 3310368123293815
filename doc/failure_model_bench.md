# Model bench: the stage's rail and the noise deck's operating point

Two benches failed on their first runs. Neither was a fault in the circuit.

The `model` bench measures the VTEMP stage's headroom by driving the stage's VREF input up until VTEMP stops
rising. At fast the sweep drove VREF only 0.2 V high, which was not enough to reach the upper rail, and the
bench stopped with "the VTEMP stage does not reach its upper rail in the sweep". The sweep now drives VREF
0.5 V high (`benches/model_blocks.sp`), and the bench gave its figures at every corner after that
(`signoff sim signoff/thermo.toml model --corner fast`, headroom 13.7 mV).

The noise deck (`benches/noise.sp`) found its operating point with `op`, but the `noise` analysis solves
its own and did not converge there, because a `.ic` on the start-up detector's sense node holds only for
the first solution. A `.nodeset` on the same node now holds the detector off for every solution, and the
analysis runs (`make noise`, 1.9 mV rms from 10 Hz to 100 kHz at typ, an estimate).
