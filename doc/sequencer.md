# Wake-up sequencer

The sequencer `seq` is synthesisable SystemVerilog (`rtl/seq.sv`) on DVDD in sg13g2_stdcell. It gates
the chopper clock at the pin, holds itself in reset while the macro is powered down or VDD is absent,
enables the start-up branch for a fixed window and raises READY after a fixed count. The kit-cell
netlist `analog/seq.spice` is generated from the RTL by `make seq` and is included by the power-down
bench, while the wake benches run the same netlist in Icarus (see Co-simulation view). It is never
edited by hand.

## Ports

| port | direction | description |
|---|---|---|
| CLK | input | 125 kHz chopper clock from the chip |
| PD | input | power-down, active high |
| VDD_OK | input | VDD present, read on DVDD; low while VDD is absent or DVDD has just come up |
| CLK_G | output | gated clock; clocks every flop and leaves the block as the chopper clock |
| SU_EN | output | start-up window: a register gated by PD, high from PD falling until N_SU periods after the reset release |
| READY | output | sequence complete, registered |

The SPICE subcircuit is `.subckt seq CLK PD VDD_OK CLK_G SU_EN READY DVDD VSS`.

## Parameters

| parameter | default | description |
|---|---|---|
| N_SU | 12 | periods of CLK_G for which SU_EN is high |
| N_READY | 33 | periods of CLK_G from reset release until READY rises; must exceed N_SU + 1 |

The count register is `$clog2(N_READY)` bits wide (6 bits at the default).

## Operation

One latch-based clock gate (sg13g2_lgcp_1) sits on CLK and is enabled while PD is low and VDD_OK is
high. While PD is high or VDD is absent, CLK_G is held low and neither a flop nor a chopper switch sees
a clock edge. Because the gate latches its enable while
CLK is low, CLK_G never carries a shortened pulse when PD changes.

The block is reset asynchronously whenever PD is high or VDD_OK is low. The reset is released
through a two-flop synchroniser clocked by CLK_G, which in turn resets the count and both outputs.
READY is low during reset. The start-up window register is set during reset, and SU_EN is that register gated by
the inverse of PD, so the filter's bypass closes the moment PD falls and stays closed while VDD_OK is low.

Counting the rising edges of CLK_G from the moment the reset is removed, the first edge sets the
first synchroniser flop and the second edge releases the count. The outputs then follow this
sequence:

| rising edge of CLK_G | event |
|---|---|
| before the first | SU_EN is high, from PD falling |
| N_SU + 3 | SU_EN falls, after exactly N_SU periods |
| N_READY + 2 | READY rises and holds until the next reset |

With the defaults, READY rises 35 to 36 periods of CLK after PD falls (284 us at 125 kHz in CI's
`whole` runs, transistor level with the extracted core), depending on where in the period PD falls. The count is set by the slowest corner's settling
with at least 20 us of margin (`whole` at slow). The count stops once READY is set, so the flops are idle
while the macro is awake and settled. A PD pulse or a drop of VDD_OK at any time restarts the
sequence from the first edge.

## Synthesis

`rtl/synth.tcl` reads the RTL with read_slang, maps it onto `sg13g2_stdcell_typ_1p20V_25C.lib` with
Yosys and ties constants with sg13g2_tiehi. The clock gate is instantiated by its cell name and kept.
`rtl/netlist.py` writes the SPICE subcircuit from Yosys's JSON netlist, with each instance's pins in
the order of the kit's SPICE cell and VDD and VSS tied to DVDD and VSS. It stops on any constant left
on a pin, any unconnected or undriven input and any cell missing from the kit.

| figure | value |
|---|---|
| cells | 35 |
| flops (sg13g2_dfrbpq_1) | 10 |
| clock gates (sg13g2_lgcp_1) | 1 |
| tie cells (sg13g2_tiehi) | 1 |
| area | 760.2 um2 |

## Co-simulation view

The kit-cell netlist at transistor level stops ngspice at the reset release of a wake (see
`failure_ngspice_stall.md`), so the benches that wake the macro (`whole`, `startup`) run the same
synthesised Verilog netlist in Icarus through ngspice's d_cosim instead. `make cosim` compiles
`benches/seq_cosim.sv`, a wrapper that carries the three inputs and three outputs as one vector each,
with Yosys's `seq.v` and the kit's Verilog cell models into `build/seq/seq_cosim.vvp`.
`benches/seq_cosim.inc` defines a subcircuit `seq` with the same ports as the kit-cell netlist, so
`thermo_top` is unchanged.

| bridge | setting | reason |
|---|---|---|
| inputs (adc_bridge) | one threshold at DVDD/2, 10 ps | a band between two thresholds turns a slow edge (VDD_OK at slow) into an unknown |
| outputs (dac_bridge) | 0 to DVDD, 100 ps edges, unknown at DVDD/2 | about a kit cell's edge into the level shifters' inputs |

Each bench writes the three output bits with `eprint`, and fails if any of them is unknown at any time
in its run. The power-down bench keeps the kit cells at transistor level, because their leakage is
what it measures.

## Tests

`tests/test_seq.py` runs each testbench in `tests/cases` with Icarus on the RTL and on the
synthesised Verilog netlist, both with the kit's Verilog cell models. A shared harness
(`seq_harness.sv`) compares the outputs with a reference model twice in every period, counts any
unknown output, any second change of an output within half a period, any rising edge of CLK_G while
PD is high, and prints `failures` and `unknown_outputs`.

| testbench | sequence |
|---|---|
| seq_reset | all registers and the gate latch unknown, then PD, then VDD_OK alone as reset |
| seq_wake | PD falls, full sequence, power-down and a second wake |
| seq_pd_pulse | PD pulses inside the SU_EN window, before READY, and a short pulse after READY |
| seq_vdd_ramp | PD never asserted, VDD_OK low at the start and rising after 40 periods |
| seq_vdd_drop | VDD_OK drops after READY and inside the SU_EN window |

The RTL is also run at N_READY = 20 and 64. Further tests check that CLK reaches only the clock gate,
that every flop is clocked by CLK_G, that the committed `analog/seq.spice` matches a fresh synthesis,
and that every instance has the pin count of its kit cell.

## Transistor-level results

A by-hand deck of the kit-cell netlist (schematic) held PD high at the fast corner (ff, 85 C, DVDD 1.32 V), ran CLK at 125 kHz with 2.5 ns
edges through 1 kohm, and averaged the DVDD current over four whole periods of a transient.

| corner | PD | DVDD current |
|---|---|---|
| ff, 85 C, 1.32 V, clock running | high | 359.5 nA |
| ff, 85 C, 1.32 V, static | high | 352 nA |
| tt, 85 C, 1.32 V, static | high | 59 nA |
| tt, 27 C, 1.2 V, static | high | 6.8 nA |
| tt, 27 C, 1.2 V, counting | low | 49 nA |

Each sg13g2_dfrbpq_1 held in reset leaks about 20 nA at the fast corner. The macro therefore switches the
sequencer's supply off under PD (`logic_switch`, see `failure_logic_leakage.md`), and the `pd` bench
measures the whole macro with that switch in place.
