# Power-down bench stopped at a clock edge

The `.ci/run` of 27cd9d3 failed on `pd` at typ: ngspice stopped at 9 us, the second CLK edge, with "Timestep
too small" on one of the core's HBTs, so `pd_outputs` had no value there. The fast corner had passed by hand.

The cause is the sequencer's measure of VDD's absence (`doc/sequencer.md`). It sits on the unswitched DVDD,
so under PD its clock gate, a kit cell at transistor level in this bench, now sees every CLK edge, where the
old sequencer was unpowered. The kit cells at transistor level are known to stop ngspice at clock edges once
their supply has any series element (`doc/failure_ngspice_stall.md`).

A step limit of 50 ns, a reltol of 1e-3, trapezoidal integration and a smaller gmin and abstol each stopped
at the same edge (`signoff sim signoff/thermo.toml pd --corner typ` on scratch copies). 1 fF on every node
(`.options cshunt=1e-15` in `benches/pd.sp`) ran through at every corner: 7.2 nA at typ, 3.5 nA at slow and
133.4 nA at fast, against 133.1 nA without it at fast. The `.ci/run` of 9eee215 passed `pd` with it.
