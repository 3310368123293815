# Sequencer through OpenROAD

`flow/run.py` takes the sequencer's RTL (`rtl/seq.sv`) through the kit's stock OpenROAD flow in
`$FLOW_HOME` (platform ihp-sg13g2), from synthesis to the final GDS, in a work folder of its own
(`build/flow` by hand, the run folder under signoff). It then times the routed netlist with its extracted
parasitics in OpenSTA, one corner a session, and prints the figures of the `flow` bench. `make flow` runs it
by hand; in CI it is the command bench `flow` of `signoff/thermo.toml`, with no corners of its own.

| file | contents |
|---|---|
| `flow/config.mk` | the flow's design settings: slow and fast corners, utilisation, port buffers, clock tree, fill cells |
| `flow/constraint.sdc` | the 125 kHz clock, port budgets, the asynchronous inputs, and the 5 % derate |
| `flow/pdn.tcl` | the power grid: a TopMetal ring and Metal1 rails, no straps |
| `flow/run.py` | runs the flow, reads the route's violation count, times both corners |

## Settings

- Corners: `CORNERS = slow fast` with the kit's `slow_1p08V_125C` and `fast_1p32V_m40C` Liberty, and a
  hold margin of 0.1 ns, so the flow repairs setup and hold at both.
- Derate: `set_timing_derate -early 0.95 -late 1.05` in the SDC, which both the flow and the timing step
  read.
- Fill: `FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2`. The flow's default adds decap cells, whose gate leakage
  would take much of the power-down budget.
- Clock tree: clusters of 8 sinks at most and no dummy loads, because the kit's cells allow a fanout of 8.
- Ports: only inputs are buffered. A buffer on CLK_G would leave the tree ending at the clock gate's
  output pin.
- Power grid: the kit's TopMetal straps, 75.6 um apart, do not fit a core of about 36 um, so the Metal1
  rails reach the ring directly.
- PD and VDD_OK are asynchronous to CLK. They get a 10 ns maximum delay and no hold check, since the two
  clock gates, the reset synchroniser and the measure's resets take them in.

## Results

From `signoff sim signoff/thermo.toml flow` on this tree, with the measure of `sequencer.md` in place, the
flow with `NUM_CORES=1`:

| figure | result |
|---|---|
| cells | 72, with 16 flops, 2 clock gates, 10 clock buffers and 8 timing repair buffers, and 138 fill cells |
| core area, utilisation | 1856 um2, 75 % |
| violations after detailed routing | 0 |
| worst setup slack, slow and fast | 7.61 ns (slow) |
| worst hold slack, slow and fast | 0.133 ns (fast) |

## Limits of this run

- The flow extracts one SPEF with the platform's OpenRCX rules, which have a single corner, and both timing
  sessions read it. The slow and fast corners differ only in their Liberty.
- CLK_G leaves the block for the analog clock generator and has no output budget: it is a clock, timed as
  the tree's root to the flops.
- The flow synthesises the RTL itself. It is the same RTL as the netlist of `make seq`, but not the same
  netlist: the benches use Yosys's netlist (`analog/seq.spice`), without the flow's buffers and fill.
- The flow's own `make lvs` does not check anything as installed: run on this block, it exits 0 and writes
  only "LVS not supported on this platform" into `6_lvs.lvsdb`. The routed block therefore has no LVS
  here, and the flow's DRC is not run either.
- The power-down bench keeps `analog/seq.spice`, the netlist without the clock tree and input buffers.
- The flow flattens the measure into the block and routes every cell on one supply. In `analog/seq.spice`
  the measure sits on DVDD and the rest on the switched VDDL, so the routed block would need a second rail
  for the measure's cells, which this run does not draw.
