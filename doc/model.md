# Real-number model

`model/thermo_model.sv` is a real-number SystemVerilog model of the macro. Its core gives VBE(T) and VBG(T)
as quadratics about 27 C, the trim string multiplies VBG by one ratio a tap, and the VTEMP stage gives
VTEMP = (1 + G) (VREF + Vos) - G VBE, clipped to 0 V and VDD less the stage's headroom. READY comes from an
instance of the sequencer's RTL (`rtl/seq.sv`), fed by the detector's trip as VDD_OK, and VTEMP and VBG settle after each wake as a first-order lag updated at every edge of CLK. While PD is high or VDD is below the detector's trip, VBG and VTEMP are at
ground and the sequencer is held in reset.

| port | direction | description |
|---|---|---|
| VDD | input, real | supply in V, for the VDD detector and the VTEMP stage's upper rail |
| TEMPERATURE | input, real | die temperature in C |
| CLK | input | chopper clock |
| PD | input | power-down, active high |
| T[4:0] | input | trim code |
| VBG | output, real | bandgap voltage in V |
| VTEMP | output, real | temperature voltage in V |
| READY | output | from the sequencer |

The model has no constant of its own. It imports the package `thermo_parameters`, which `benches/model.py`
writes into its run folder from block simulations at the run's corner.

| parameter | source |
|---|---|
| VBE_27, VBE_SLOPE, VBE_CURVATURE | Q4's VBE from a DC sweep of -40 to 85 C in steps of 5 C, fitted |
| VBG_27, VBG_SLOPE, VBG_CURVATURE | VBG from the same sweep, fitted |
| tap_ratio(code) | VREF over VBG at each of the 32 codes at 27 C |
| GAIN, STAGE_OFFSET | VTEMP against the stage's VBE input over +-5 mV, and its input offset at code 16 and 27 C |
| HEADROOM | VDD less the highest VTEMP with the stage's VREF input driven 0.5 V high |
| SETTLING_TIME_NS | the loop held unchopped, woken from power-down (below) |
| VDD_TRIP | the VDD detector's output against a DC sweep of VDD |

The DC sweeps (`benches/model_blocks.sp`) run the bandgap loop with the loop amplifier unchopped, its
chopper held in PH1 and the start-up bypass closed, with the trim string and the VTEMP stage in place
(`benches/model_loop.inc`). Because an unchopped amplifier leaves its own offset in the loop, a source in
series with its input sets the core to the input offset of the running chopped loop, which the offset deck
(`benches/offset.sp`) measures. The core is swept at 150 uV on either side, and VBE and VBG are
interpolated at that offset. Without this step the model sat 4.4 mV above the transistors at every
temperature at typical.

The settling lag is taken from a transient of the same unchopped loop woken from power-down
(`benches/model_wake.sp`). Its time constant is chosen so that a first-order rise from ground comes within
1.4 mV of the final VTEMP when the transistors do.

## Model bench

The `model` bench (`python3 benches/model.py typ`) runs the block decks, compiles the package, the
sequencer's RTL, the model and `benches/model_tb.sv` in Icarus, and prints the trim figures from the
32-code sweep at 27 C, with each step in C by the model's own sensitivity (the least-squares slope through
-40, 27 and 85 C at code 16). At the corners it is given (typical), it also runs `benches/tempco.sp` at -40,
0, 27, 55 and 85 C, one ngspice run a temperature, each in its own folder, one after another after the
block runs, and prints the largest difference between the model's VTEMP and the settled, period-averaged VTEMP
of the transistors at code 16.

| figure | description |
|---|---|
| trim_step_max_C | largest step between adjacent codes |
| trim_span_C | code 31 less code 0 |
| trim_reversals | steps that are zero or against the others |
| vtemp_err_mV | largest model less transistors at code 16 (typical only) |

The model bench's runs in the `.ci/run` of 48219b9 gave the results below, schematic blocks with the bandgap core
extracted (capacitance only).

| figure | typ | slow | fast |
|---|---|---|---|
| VBG at 27 C | 1.0676 V | 1.0711 V | 1.0663 V |
| stage gain G | 10.998 | 10.998 | 10.998 |
| loop offset, chopped | -0.099 mV | -0.103 mV | -0.108 mV |
| VDD detector trip | 2.29 V | 2.08 V | 2.49 V |
| settling lag | 29.7 us | 43.6 us | 22.0 us |
| sensitivity of the model | 14.069 mV/C | 14.008 mV/C | 14.103 mV/C |
| trim step, largest and smallest | 0.784 and 0.777 C | 0.787 and 0.785 C | 0.782 and 0.777 C |
| trim span | 24.21 C | 24.37 C | 24.15 C |
| trim reversals | 0 | 0 | 0 |
| model against transistors, -40 / 0 / 27 / 55 / 85 C | -0.259 / -0.007 / -0.016 / 0.058 / 0.366 mV | | |

With the trim picked at 27 C the model chose codes 17, 18 and 15 at typ, slow and fast in the records of
the earlier design (`doc/model_records.md`, not made again for this one), the codes that `trim27` picks on
the transistors in CI now.

The bench runs its decks one after another, one ngspice process at a time, because signoff counts it as one
worker; its CPU time is in `doc/run_times.md`.

## Long records

`make model_records` runs the `model` bench at each corner and then `benches/model_records.py`, which runs
the model with that corner's parameters over -40 to 85 C in 5 C steps and at 27 C, for all 32 codes
(`benches/model_tb.sv` with RECORDS set). It writes the records to `build/records/model/` and a summary with the
one-point trim at 27 C to `doc/model_records.md`. `make plots` draws the datasheet's VTEMP and trim curves
from those records.

## Sequencer bench

`benches/seqtb.sv` is a self-checking testbench around the model, run twice by `benches/seqtb.py`, which
first writes its own parameter package from the block decks at typical. Every register starts unknown. A
reference model counts the rising edges of CLK_G since the reset release and the rising edges of CLK with PD
low and VDD below the trip, which set the sequencer's flag `late` and with it the long count, and checks SU_EN,
READY and CLK_G twice in every period, counts any unknown output once reset has been applied, and checks that VBG and VTEMP
are at ground while PD is high or VDD is below the trip. At every rising edge of READY, VTEMP must be within
1.4 mV of its final value.

| case | sequence |
|---|---|
| pd_start | PD clears the registers, a full wake, PD pulses inside the start-up window, during the count and after READY, VDD drops below the trip after READY for long enough to set `late` and inside the start-up window |
| supply_ramp | PD low throughout, VDD ramps from 0 V over 200 us, so only the detector clears the count and the count is long |

The bench prints `failures` and `unknown_outputs`, the sums over both cases.
