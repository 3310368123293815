# Settled benches: the preset's operating point

In the `.ci/run` of 21f11a0 seven of the 30 seeds of the offset run at slow (5, 16, 19, 20, 21, 28, 30)
started in the start-up state, with GATE near VDD, VBG near 0 and the detector injecting into VA, and
were still settling at 201 us. The loop offset read -0.514 to 0.277 mV and the ripple 21 mV pp.

Cause: for those seeds ngspice found no operating point. Newton from the nodesets, gmin stepping and
source stepping all failed, and ngspice fell back to its transient operating point, which by default runs
10 us from the failed state and ignores the `.ic` that holds the detector off. Ten microseconds is far
shorter than the circuit's own start-up, so the run began part way through it. Rerun by hand on seed 5 at
slow: "Dynamic gmin stepping failed", "True gmin stepping failed", "source stepping failed", then GATE
2.54 V and SENSE 0 V at t = 0.

Fix, in two parts:

- The fixture's nodesets now cover the loop amplifier's inner nodes, the held sample, the bias lines and
  VREF (`benches/awake_fixture.inc`). An operating-point scan of 30 seeds at typ, slow and fast left one
  failure (seed 20 at slow), against seven at slow before.
- Every settled deck sets `optran 1 1 1 100n 300u 0`, so that where Newton still fails the transient
  operating point runs 300 us with the bypass closed and the circuit starts itself. Seeds 5 and 20 at slow
  then begin at the awake point (GATE 1.417 V, VB - VA -1.3 and -0.6 mV).

After the fix the offset run at slow over 30 seeds (`signoff sim signoff/thermo.toml offset --corner slow
--samples 30`, extracted core, before the larger npn array) gave -0.118 to -0.036 mV, every seed settled.
