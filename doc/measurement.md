# Measurement

The bandgap filter has no DC path while the chopper clock is frozen, so every figure is taken from a settled
transient with the chopper running at 125 kHz and averaged over whole chopper periods of 8 us. The `meas` package
turns the waveforms that ngspice writes into these figures. Post scripts call it from Python or through its
command line, and every failure raises `MeasureError` with the file, line or window at fault.

## Waveform files

`wrdata FILE v(a) v(b)` writes one row per time point with the time column repeated before each vector
(`time v(a) time v(b)`). The package also reads the single time column written under `set wr_singlescale`,
and a first line of vector names written under `set wr_vecnames`. When the file has a header, the names passed
to `read_waves` select vectors from it (case is ignored). Without a header, the names are taken in column order
and must match the number of vectors exactly. Without either, the vectors are called `y1`, `y2` and so on.

The time step is not uniform. A time point written twice, as ngspice can at a breakpoint, keeps its later row.

## Logic event files

The benches that run the sequencer in Icarus also write its output bits with `eprint NODE ... > FILE`. The table
holds the node names, one a line under `Time or Step`, and then a row for every event with its time and one state
a node. A state is `0`, `1` or `U` followed by its strength (`s`, `r`, `z` or `u`). `read_logic` keeps the state and
drops the strength. A bench fails when `first_unknown` finds an unknown output anywhere in its run, because a
value read from an unknown bit means nothing.

## Period averaging

A period average is the trapezoid integral of the waveform over one whole period divided by the period. The
period boundaries are placed at `start + k * period` and the waveform is interpolated linearly at each boundary,
so the result is exact for any piecewise-linear waveform whose corners lie on the time grid. A window that
holds a fraction of a period past its last whole period ignores that fraction.

The ripple drift line passes through the last period average with the slope between the last two period
averages. A linear drift under a periodic ripple is removed exactly by it, whatever the phase of the period
boundaries.

## Settled windows

A figure read from the end of a run counts only if the run has stopped moving there. `settled_drift` takes the
mean of the last periods before the window's end less the mean of as many periods before them, and raises when
that difference is beyond the bench's tolerance. Every settled bench prints the drift beside its figure.

| bench | signal | periods compared | tolerance | reason |
|---|---|---|---|---|
| whole, startup | VTEMP | 4 and 4 | 0.35 mV | a quarter of the 1.4 mV settling band |
| tempco, the model's transistor runs | VTEMP | 4 and 4 | 0.14 mV | 0.01 C; the sensitivity and the transfer are read to a hundredth of a degree |
| trim27 | VTEMP | 3 and 3, a held code 1 and 1 | 0.7 mV | 0.05 C, about an eighth of the trim's half step |
| ripple | VTEMP | 4 and 4 | 0.5 mV | the ripple's drift line removes a steady slope; a larger one means the loop is still ringing |
| offset, the model's offset run | VB - VA | 4 and 4 | 10 uV | a thirtieth of the 0.3 mV offset limit |
| active | VDD current | 4 and 4 | 1 uA | under 1 % of the current |
| loopstep | VBG | 2 and 2 before the step, 4 and 4 after | 1 % of the step | the step's overshoot is read to a percent |
| model, wake run | VTEMP | 4 and 4 | 0.14 mV | the settling constant is taken from it |
| supply_ripple, supply_tones | VTEMP | 4 and 4 before the tone | 0.35 mV | a quarter of the 1.4 mV band that the tone's deviation is held to |
| supply_step | VTEMP | 4 and 4 before the step | 0.35 mV | a quarter of the 1.4 mV band that the recovery is read against |

## Supply benches

The supply benches move VDD once the awake macro has settled and read VTEMP against the mean of the four
periods before the first movement. The tone's figure is the largest distance of a period average from that
mean while the tone runs. The recovery after a VDD step is `settling_time` from the step's start with that
mean as its final value and one period within tolerance at the end of the step's window, which ends at the
next movement or at the end of the run. A recovery that has not ended by then fails the bench. Each bench
first checks that VDD holds still before the movement and that the tone or step reaches the macro within
10 % of its size.

## Functions

All times are in seconds and all values in the waveform's own unit.

| Function | Returns | Raises `MeasureError` when |
|---|---|---|
| `read_waves(path, names=None)` | dict of numpy arrays with the x column under `time` | the file is missing, empty or holds a header only; a row is ragged; a token is not a number or is `nan` or `inf`; the columns do not fit the names; a name is not in the header; the x columns differ; time decreases |
| `period_averages(time, value, period, start=None, stop=None)` | `(centres, means)` of each whole period from `start` (default the first sample) up to `stop` (default the last) | the window lies outside the record or holds no whole period; time is not strictly increasing; shapes differ; a value is not finite; the period is not positive |
| `settled_value(time, value, period, periods=4, stop=None)` | mean of the last `periods` whole periods ending at `stop` (default the last sample) | the record is shorter than `periods` periods, or as for `period_averages` |
| `settling_time(time, value, period, start, tolerance, final=None, periods=4, stop=None)` | time after `start` at the end of the last period whose average lies outside `tolerance` of `final` (zero when none does) | the last period average is outside tolerance (never settles); fewer than `periods + 1` whole periods follow `start`; fewer than `periods` periods at the end lie within tolerance (record too short); the tolerance is not positive |
| `settled_drift(time, value, period, tolerance, periods=4, stop=None)` | mean of the last `periods` whole periods before `stop` less the mean of the `periods` before them | the difference is beyond `tolerance` (not settled); fewer than `2 * periods` periods end at `stop`; the tolerance is not positive, or as for `period_averages` |
| `ripple_pp(time, value, period, stop=None)` | peak-to-peak over the last whole period before `stop`, after the drift line is subtracted | fewer than two whole periods end at `stop` |
| `slope_fit(x, y)` | `(slope, intercept, residuals)` of the least-squares line | the lengths differ, fewer than two distinct x values, or a value is not finite |
| `worst(values)` | the value of largest magnitude with its sign | no values, or a value is not finite |
| `farthest(values, reference)` | the value farthest from `reference`, as it is | no values, or a value is not finite |
| `read_logic(path, names)` | dict with the event times under `time` and each node's states as `0`, `1` or `U` | the file is missing or holds no eprint table; a name is not in the table; a row is ragged, has a token that is not a state, or the table has no events; event times decrease |
| `first_unknown(logic, names, start=0, stop=inf)` | `(time, name)` of the earliest moment in the window at which one of `names` is unknown, or `None` | never |

When `final` is not given, `settling_time` takes the mean of its last `periods` period averages. The result can
be earlier than the instant the waveform enters tolerance by up to one period, and later by up to one period.
The first of several equal magnitudes is returned by `worst` and `farthest`.

## Command line

The entry point is run from the project root and prints one `name = number` line. Any error prints a message on
stderr, nothing on stdout, and exits non-zero.

```
python3 -m meas settle FILE --signal 'v(vtemp)' --period 8e-6 --start 0 --tolerance 1.4e-3
python3 -m meas settled FILE --signal 'v(vtemp)' --period 8e-6 --periods 4
python3 -m meas ripple FILE --signal 'v(vtemp)' --period 8e-6
python3 -m meas drift FILE --signal 'v(vtemp)' --period 8e-6 --tolerance 0.35e-3
```

| Command | Printed name | Options beyond `FILE --signal --period` |
|---|---|---|
| `settle` | `settling_time` | `--start`, `--tolerance`, `--final` |
| `settled` | `settled` | `--periods` |
| `ripple` | `ripple_pp` | none |
| `drift` | `drift` | `--tolerance`, `--periods` |

Every command also accepts `--stop`, `--name` to print the figure under another name, and `--names` to give the
vector names in column order for a file written without a header.
