# Sequencer co-simulation

The whole-circuit and start-up benches run the sequencer's gate-level netlist in Icarus through
ngspice's d_cosim (`benches/seq_cosim.inc`, `benches/seq_cosim.sv`), because the kit cells at
transistor level stop ngspice at the reset release (`failure_ngspice_stall.md`). Two faults were met
while wiring it up.

## Digital node named like a port

The first version named the bit between d_cosim and the output bridge `ready`, inside a subcircuit
whose port is READY. ngspice folds node names to lower case, so the bit and the analog port became one
node. The run completed, but `edisplay` listed the bit as the top-level node `ready` and the output
bridge drove a node shared with the event side. Every digital node inside the subcircuit now ends in
`_bit`, and `edisplay` lists each under `xdut.xseq`.

## No second run after reset

The start-up bench ran its three cases in one ngspice process, with `alterparam` and `reset` between
them. With the Icarus sequencer, a small deck of the bridges and d_cosim alone completed its first
1 ms case and then hung in the second after printing its operating point. Why d_cosim does not take up
its Icarus simulation again after `reset` was not looked into. `benches/startup.py` now runs each case as
an ngspice process of its own, one after the other in the bench's run folder.

## Project path folded to lower case

The start-up bench, a command bench, first named the compiled sequencer by its full path in the d_cosim
model line. It ran in the working tree, but in a fresh clone under a temporary folder with capitals in its
name every case failed with "Unable to open input file", because ngspice folds the .model line to lower
case. The bench's failure was caught, but its row was already listed as missed, so `.ci/run` still ended
SIGNOFF OPEN. `benches/startup.py` now copies the compiled sequencer into its run folder and names it
without a path, as signoff does for plain decks.

