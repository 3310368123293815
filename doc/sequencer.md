# Wake-up sequencer

The sequencer `seq` is synthesisable SystemVerilog (`rtl/seq.sv`) on DVDD in sg13g2_stdcell. It gates
the chopper clock at the pin, holds itself in reset while the macro is powered down or VDD is absent,
enables the start-up branch for a fixed window and raises READY after a fixed count, a longer one when
VDD was absent for a while with PD low. The kit-cell
netlist `analog/seq.spice` is generated from the RTL by `make seq` and is included by the power-down
bench, while the wake benches run the same netlist in Icarus (see Co-simulation view). It is never
edited by hand.

## Ports

| port | direction | description |
|---|---|---|
| CLK | input | 125 kHz chopper clock from the chip |
| PD | input | power-down, active high |
| VDD_OK | input | VDD present, read on DVDD; low while VDD is absent, DVDD has just come up or PD is high |
| CLK_G | output | gated clock; clocks every flop outside the measure and leaves the block as the chopper clock |
| SU_EN | output | start-up window: a register gated by PD, high from PD falling until N_SU periods after the reset release |
| READY | output | sequence complete, registered |

The SPICE subcircuit is `.subckt seq CLK PD VDD_OK CLK_G SU_EN READY DVDD VDDL VSS`. The measure of the
time without VDD (`seq_measure`, its own subcircuit) runs on DVDD, and every other cell on VDDL, the rail
that `logic_switch` turns off under PD.

| supply pin | cells | under PD |
|---|---|---|
| DVDD | the measure: its clock gate, N_LATE flops, three gates and a tie cell | powered, held in reset by PD |
| VDDL | the pin clock gate, the synchroniser, the count and the outputs | off |

## Parameters

| parameter | default | description |
|---|---|---|
| N_SU | 12 | periods of CLK_G for which SU_EN is high |
| N_READY | 33 | periods of CLK_G from reset release until READY rises after a wake; must exceed N_SU + 1 |
| N_READY_LATE | 72 | the same when the flag `late` is set; at least N_READY |
| N_LATE | 4 | rising edges of CLK with PD low and VDD_OK low that set `late`; at least 2 |

The count register is `$clog2(N_READY_LATE)` bits wide (7 bits at the default).

## Operation

Two latch-based clock gates (sg13g2_lgcp_1) sit on CLK. The pin gate is enabled while PD is low and VDD_OK
is high and drives CLK_G. The measure's gate is enabled while PD is low and VDD_OK is low and clocks only
the measure of the time without VDD. While PD is high neither gate passes an edge, so no flop and no
chopper switch sees one. Because each gate latches its enable while CLK is low, neither clock carries a
shortened pulse when PD or VDD_OK changes.

The part on VDDL is reset asynchronously whenever PD is high or VDD_OK is low. The reset is released
through a two-flop synchroniser clocked by CLK_G, which in turn resets the count and both outputs.
READY is low during reset. The start-up window register is set during reset, and SU_EN is that register gated by
the inverse of PD, so the filter's bypass closes the moment PD falls and stays closed while VDD_OK is low.

The part on VDDL loses its supply under PD and powers up in an unknown state as PD falls, but VDD_OK
stays low for about 5 us after that and resets it. Counting the rising edges of CLK_G from the moment the reset is removed, the first edge sets the
first synchroniser flop and the second edge releases the count. The outputs then follow this
sequence:

| rising edge of CLK_G | event |
|---|---|
| before the first | SU_EN is high, from PD falling |
| N_SU + 3 | SU_EN falls, after exactly N_SU periods |
| N_READY + 2, or N_READY_LATE + 2 when `late` is set | READY rises and holds until the next reset |

With the defaults, READY rises 35 to 36 periods of CLK after PD falls (284 us at 125 kHz in CI's
`whole` runs, transistor level with the extracted core), depending on where in the period PD falls. The count is set by the slowest corner's settling
with at least 20 us of margin (`whole` at slow). With `late` set, READY rises 73 to 74 periods after VDD_OK
rises, 584 to 592 us. The count stops once READY is set, so the flops are idle
while the macro is awake and settled. A PD pulse or a drop of VDD_OK at any time restarts the
sequence from the first edge.

## Length of the count

After a wake from PD, VDD is at its final value and the loop settles within the short count. After VDD
ramps with PD low, VDD_OK rises as VDD passes the detector's 2.08 to 2.49 V, and VTEMP follows the moving
VDD until the ramp ends and settles about 120 us after it (`failure_supply_rejection.md`). What tells the two
apart is how long VDD_OK stayed low while PD was low. After a wake it is the
detector's DVDD delay alone, since `downshift` holds VDD_OK low under PD and releases it about 5 us after PD
falls. After a VDD ramp it is the part of the ramp below the detector's trip.

The measure counts the rising edges of its gated clock in unary, a shift register of N_LATE - 1 flops that
shifts in a one at each edge and is cleared while VDD_OK is high or PD is high. It sits on the unswitched
DVDD, because on the switched rail it would lose its supply under PD and power up unknown at every wake.
The flag `late` is set at the edge at which the last stage is already one, the N_LATE-th edge of one stretch of VDD_OK low, and is cleared
only by PD, asynchronously. It therefore stays set through later rises of VDD_OK, and a drop of VDD_OK while
awake that lasts N_LATE edges sets it too. The sequencer reads `late` at the two edges that hold the count in
reset, and counts N_READY_LATE periods if the second reading is high. The flag only moves while that part of
the block is held in reset, so the reading is stable.

A stretch of VDD_OK low shorter than 3 periods (24 us) never sets `late`, and one longer than 4 periods
(32 us) sets it, or one longer than 5 periods if the first edge comes too close to the release of the
measure's reset. The threshold of 4 edges rests on these figures of `downshift` (`interface_blocks.md`,
`crossings.md`, and `benches/downshift.sp`):

| sequence | VDD_OK low with PD low | rising edges of CLK | count |
|---|---|---|---|
| wake from PD, bench at typ, slow and fast | 4.79 to 5.07 us | 0 or 1 | short |
| wake from PD, the four crossings | 3.95 to 6.79 us | 0 or 1 | short |
| wake from PD, the downshift bench's bound | 2 to 10 us | at most 2 | short |
| DVDD rising last in 10 us | 4.9 to 5.2 us after the DVDD detector's trip, and the few us of the ramp below it in which the logic already runs | at most 2 | short |
| PD falling 700 us into a 1 ms ramp to 2.7 V, slow | about 70 us until the trip near 2.08 V | 8 or 9 | long |
| VDD and DVDD ramping together over 1 ms | from DVDD reaching about half its value until the DVDD detector's trip, hundreds of us | tens | long |
| VDD ramping over 1 ms with PD low | from the start of the ramp until the trip, 578 us or more | over 70 | long |

The long count follows from the earliest trip and the latest settling. With DVDD at 1.08 V the detector trips
at 2.08 V (2.083 V at the cold_high_supply crossing), which a 1 ms ramp to 3.6 V reaches 578.6 us after it
starts, 421.4 us before it ends. VTEMP settles about 120 us after the ramp ends, so with 20 us of margin
READY must come 561.4 us or more after VDD_OK rises. READY comes at least N_READY_LATE + 1 periods after
the release, 584 us with 72.

The measure and `late` have no reset but PD and VDD_OK. After DVDD itself comes up with PD low, they hold
whatever state the cells power up in until N_LATE edges have passed with VDD_OK low. A release within fewer edges,
as after DVDD rising last, may therefore take either count, and both raise READY after VTEMP has settled.
The co-simulation view clears them at time zero (see Co-simulation view).

## Synthesis

`rtl/synth.tcl` reads the RTL with read_slang, keeping the measure as its own module (read_slang's
`--keep-hierarchy`, which its help calls experimental), maps it onto `sg13g2_stdcell_typ_1p20V_25C.lib` with
Yosys and ties constants with sg13g2_tiehi. Both clock gates are instantiated by their cell name and kept.
`rtl/netlist.py` writes the two SPICE subcircuits from Yosys's JSON netlist, with each instance's pins in
the order of the kit's SPICE cell and VDD tied to DVDD in `seq_measure` and to VDDL in `seq`. It stops on
any constant left on a pin, any unconnected or undriven input and any cell missing from the kit.

| figure | seq on VDDL | seq_measure on DVDD |
|---|---|---|
| cells | 43, with the measure's instance | 9 |
| flops (sg13g2_dfrbpq_1) | 12 | 4 |
| clock gates (sg13g2_lgcp_1) | 1 | 1 |
| tie cells (sg13g2_tiehi) | 1 | 1 |
| area | 918.0 um2 | 252.2 um2 |

## Co-simulation view

The kit-cell netlist at transistor level stops ngspice at the reset release of a wake (see
`failure_ngspice_stall.md`), so the benches that wake the macro (`whole`, `startup`) run the same
synthesised Verilog netlist in Icarus through ngspice's d_cosim instead. `make cosim` compiles
`benches/seq_cosim.sv`, a wrapper that carries the three inputs and three outputs as one vector each,
with Yosys's `seq.v` and the kit's Verilog cell models into `build/seq/seq_cosim.vvp`.
`benches/seq_cosim.inc` defines a subcircuit `seq` with the same ports as the kit-cell netlist, so
`thermo_top` is the same for both views. The wrapper holds the sequencer's PD input high for the first nanosecond. The kit's
cell models start unknown, and a bench that never raises PD and lets VDD_OK rise within N_LATE edges
(`startup` with VDD ramping in 10 us, DVDD rising last) would otherwise read `late` unknown. Clearing it
gives the short count there, the earlier READY and so the harder case for the benches' check of READY
against VTEMP.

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
(`seq_harness.sv`) compares the outputs and `late` with a reference model twice in every period, counts any
unknown output, any second change of an output within half a period, any rising edge of CLK_G while
PD is high, any edge of the measure's clock while PD is high or VDD_OK is high, any reading of the count's
length while the model's flag is unknown, and prints `failures` and `unknown_outputs`. VDD_OK is low under
PD in the cases that model `downshift`.

| testbench | sequence |
|---|---|
| seq_reset | all registers and both gate latches unknown, then PD, then VDD_OK alone as reset, released N_LATE - 1 edges after PD falls (short count) |
| seq_wake | VDD_OK 5 us after PD falls (short count), then N_LATE - 1 edges after it (short), then a wake with VDD_OK held high |
| seq_pd_pulse | VDD_OK N_LATE + 2 periods after PD falls (long count), a short PD pulse after READY that clears `late` (short), PD pulses inside the SU_EN window and before READY |
| seq_vdd_ramp | PD never asserted, VDD_OK after 40 periods, so the measure fills from its unknown state and the count is long |
| seq_pd_in_ramp | PD falls exactly N_LATE edges before VDD_OK rises (long count), then N_LATE + 8 periods before it (long) |
| seq_vdd_drop | VDD_OK drops after READY for N_LATE - 1 periods (short) and inside the SU_EN window, then for N_LATE + 1 periods (long), then for one period with `late` still set (long) |

The RTL is also run with N_READY, N_READY_LATE and N_LATE at 20, 20 and 4, at 20, 40 and 2, and at 40, 64
and 7. Further tests check that CLK reaches only the pin gate and the measure, and inside the measure only
its gate, that the measure's N_LATE flops are on its gate's clock and every other flop on CLK_G, that the
committed `analog/seq.spice` matches a fresh synthesis, that every instance has the pin count of its kit
cell, and that the cells of `seq_measure` sit on DVDD and those of `seq` on VDDL.

## Transistor-level results

The figures of the first table are from the earlier netlist of 11 flops and one clock gate, all on one
supply, and were not run again for the present one. A by-hand deck of the kit-cell netlist (schematic) held PD high at the fast corner (ff, 85 C, DVDD 1.32 V), ran CLK at 125 kHz with 2.5 ns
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
measures the whole macro with that switch in place. The measure stays on DVDD. A by-hand operating point
of its cells alone (the gate, four flops, NOR, OR and inverter, without the tie cell) with PD high and CLK
low gave the DVDD current below.

| corner | PD | DVDD current of the measure |
|---|---|---|
| ff, 85 C, 1.32 V, static | high | 112 nA |
| tt, 27 C, 1.2 V, static | high | 2.1 nA |
