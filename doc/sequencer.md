# Wake-up sequencer

The sequencer `seq` is synthesisable SystemVerilog (`rtl/seq.sv`) on DVDD in sg13g2_stdcell. It gates
the chopper clock at the pin, holds itself in reset while the macro is powered down or VDD is absent,
enables the start-up branch for a fixed window and raises READY after a fixed count, a longer one when
its supply was up long before VDD arrived. The kit-cell
netlist `analog/seq.spice` is generated from the RTL by `make seq` and is included by the power-down
bench, while the wake benches run the same netlist in Icarus (see Co-simulation view). It is never
edited by hand.

## Ports

| port | direction | description |
|---|---|---|
| CLK | input | 125 kHz chopper clock from the chip |
| PD | input | power-down, active high |
| VDD_OK | input | VDD present, read on DVDD; low while VDD is absent or DVDD has just come up |
| POWER_UP | input | from the timer in `logic_switch`; rises 41 to 195 us after the switched supply comes up, low in power-down |
| CLK_G | output | gated clock; clocks every flop and leaves the block as the chopper clock |
| SU_EN | output | start-up window: a register gated by PD, high from PD falling until N_SU periods after the reset release |
| READY | output | sequence complete, registered |

The SPICE subcircuit is `.subckt seq CLK PD VDD_OK POWER_UP CLK_G SU_EN READY DVDD VSS`.

## Parameters

| parameter | default | description |
|---|---|---|
| N_SU | 12 | periods of CLK_G for which SU_EN is high |
| N_READY | 33 | periods of CLK_G from reset release until READY rises after a wake; must exceed N_SU + 1 |
| N_POWER_UP | 50 | the same after a power-up of VDD; at least N_READY |

The count register is `$clog2(N_POWER_UP)` bits wide (6 bits at the default).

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
| N_READY + 2, or N_POWER_UP + 2 | READY rises and holds until the next reset |

With the defaults, READY rises 35 to 36 periods of CLK after PD falls (284 us at 125 kHz in CI's
`whole` runs, transistor level with the extracted core), depending on where in the period PD falls. The count is set by the slowest corner's settling
with at least 20 us of margin (`whole` at slow). The count stops once READY is set, so the flops are idle
while the macro is awake and settled. A PD pulse or a drop of VDD_OK at any time restarts the
sequence from the first edge.

## Length of the count

After a wake from PD, VDD is at its final value and the loop settles within the short count. After VDD
ramps with PD low, VDD_OK rises as VDD passes the detector's 2.1 to 2.5 V, while the loop holds its balance
only near 2.7 V and, at fast, VTEMP follows VDD until the ramp ends; a 1 ms ramp needs about 15 more periods
(`failure_slow_ramp_ready.md`). The two cases differ in how long the sequencer's own supply has been up when
VDD_OK rises: about 5 us after a wake, since the switched supply comes up as PD falls and `downshift` holds
VDD_OK for its DVDD delay, and hundreds of microseconds after a ramp.

A timer in `logic_switch`, sixteen 0.3/10 um PMOS units in series charging 1.35 pF from the switched supply
and emptied by PD, raises POWER_UP 41 to 195 us after that supply comes up (by-hand transients of the timer
alone at tt 27 C 1.2 V and at ss and ff, each at -40 and 85 C). The sequencer reads POWER_UP at the two
edges that hold the count in reset, and counts N_POWER_UP periods if the second reading is high. A drop of
VDD while awake therefore restarts with the long count, and so does a 10 us VDD ramp after DVDD and PD low
have been up for longer than the timer. With DVDD last the release comes about 10 us after the supply, so the
count stays short.

## Synthesis

`rtl/synth.tcl` reads the RTL with read_slang, maps it onto `sg13g2_stdcell_typ_1p20V_25C.lib` with
Yosys and ties constants with sg13g2_tiehi. The clock gate is instantiated by its cell name and kept.
`rtl/netlist.py` writes the SPICE subcircuit from Yosys's JSON netlist, with each instance's pins in
the order of the kit's SPICE cell and VDD and VSS tied to DVDD and VSS. It stops on any constant left
on a pin, any unconnected or undriven input and any cell missing from the kit.

| figure | value |
|---|---|
| cells | 40 |
| flops (sg13g2_dfrbpq_1) | 11 |
| clock gates (sg13g2_lgcp_1) | 1 |
| tie cells (sg13g2_tiehi) | 1 |
| area | 825.5 um2 |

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
| seq_wake | PD falls, full sequence with POWER_UP rising during the count, power-down and a second wake |
| seq_pd_pulse | PD pulses inside the SU_EN window, before READY, and a short pulse after READY |
| seq_vdd_ramp | PD never asserted, POWER_UP rising after 10 periods and VDD_OK after 40, so the count is long |
| seq_vdd_drop | VDD_OK drops after READY and inside the SU_EN window, with POWER_UP high |
| seq_power_up | POWER_UP rises between the two edges that read it, then is unknown at the first and low at the second |

The RTL is also run with N_READY and N_POWER_UP at 20 and 20, 20 and 40, and 40 and 64. Further tests check that CLK reaches only the clock gate,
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
