# Loop offset attempts

The loop offset row holds mean +-3 sigma of 30 seeds at slow, 2.7 V, -40 C within 0.3 mV. Each attempt is
the ``offset`` bench over the row's 30 seeds, on the schematic.

| attempt | loop amplifier | chopped, mean +-3 sigma | unchopped, mean +-3 sigma | run |
|---|---|---|---|---|
| 1 | pair 1/10 um at 0.25 uA a side, 5.4 pF Miller capacitor | -0.356 to 0.238 mV | -20.9 to 20.3 mV | full ``signoff run`` |
| 2 | pair 2/10 um at 0.5 uA a side, 10.8 pF Miller capacitor | -0.360 to 0.229 mV | -18.7 to 17.3 mV | ``signoff sim signoff/thermo.toml offset --corner slow`` |
| bench | attempt 1's amplifier, bench supplies through 1 ohm with 100 pF of decoupling | -0.220 to 0.126 mV | -19.1 to 20.5 mV | ``signoff sim signoff/thermo.toml offset --corner slow`` |
| 3 | pair 4/40 um and load 4/32 um a side, four series units each, at 0.25 uA a side; floor bias and new start-up in bgr_bias | -0.069 to 0.001 mV (28 seeds) | -6.15 to 5.82 mV (28 seeds) | ``signoff sim signoff/thermo.toml offset --corner slow -j 3`` |

In attempt 1 the chopped residual of each seed was about 1 % of its unchopped offset, with either sign. That
points at charge moved at each chop, for example the mirror's shared gate node jumping between the two load
devices, into an integrator whose signal charge per period is small. Attempt 2 doubled the pair's gm (twice
the tail current and twice the W/L) and doubled the Miller capacitor to keep the unity-gain frequency. The
residual did not move, so that explanation is wrong, and the amplifier was put back as in attempt 1, which
is the one committed. The next candidates for the mechanism are the phases' duty asymmetry through the clock
level shifter and the input switches' charge injection into VA and VB.

The last line is not an attempt on the amplifier. The benches' supplies were given the source impedance and
decoupling they lacked, with the same circuit, and the chopped figure moved from -0.356 to -0.220 mV at the
low end while the unchopped one stayed where it was. The residuals are still about 1 % of the unchopped
offsets in size, but the four largest are all negative whatever the unchopped sign (table below, from that
run), and the mean of the 30 is -0.047 mV. The row is met in that run by a margin of 0.08 mV, which a bench
change of this kind could take away, and the mechanism is still not known.

| seed | chopped, mV | unchopped, mV |
|---|---|---|
| 13 | -0.235 | 14.02 |
| 14 | -0.153 | -10.60 |
| 19 | -0.133 | 10.81 |
| 8 | -0.112 | 10.08 |

Attempt 3 cut the raw offset by area: each side of the pair and of the load is four series units with
sixteen times the area of the first amplifier's device at the same W/L. The unchopped spread fell from
+-20 to about +-6 mV (3 sigma), and the chopped one to -0.069 to 0.001 mV, so the row is met with 0.23 mV
to spare. In that run seeds 8 and 10 gave no figure, because their operating point landed on the start-up
state (GATE near VDD, the detector injecting) and the run then stalled; holding the detector off for the
operating point (``.ic`` on SENSE in the fixtures) gave seed 8 the awake point and a complete run. The
figures above are from the 28 seeds that completed, on the schematic.

The three diagnostic runs were made on the worst seed of attempt 3 (seed 18: chopped -0.056 mV, unchopped
4.19 mV), by hand in scratch copies of its run folder with the same mismatch draw, on the schematic:

| case | chopped, mV |
|---|---|
| as built | -0.056 |
| bypass kept closed (no sample-and-hold, loop in continuous time) | -0.025 |
| phases from ideal 50 % sources with 8 ns of non-overlap, clkgen disconnected | -0.051 |
| hold capacitor halved (56.6 um square) | -0.096 |

The real phases contribute almost nothing. Halving the hold capacitor nearly doubles the residual, and
removing the sample-and-hold halves it, so most of the residual is charge that the sample-and-hold moves
each period (switch injection and charge sharing into C1), against a hold capacitor that sets how much
each charge packet moves GATE. The residual is still settling at the end of the 201 us run (its period
averages pass -0.086 mV at 140 us and reach -0.049 mV at 200 us on seed 18), so the figure is a little
pessimistic.

The residual also follows the CLK duty D as Vos x (2D - 1). On seed 18 at slow, moving the duty from 50 to
48 % moved the chopped figure from -0.056 to -0.240 mV, which is 4.19 mV x (-0.04) within 0.01 mV; the run
at 52 % stalled at 9 us in ngspice and gave no figure. With the 3 sigma unchopped offset of 6.2 mV, a duty
of 48 % would leave about -0.3 mV, at the limit, so the macro is specified for a CLK duty of 49 to 51 %,
where the same arithmetic leaves about 0.15 mV. These are by-hand runs in scratch copies of seed 18's run
folder on the schematic; no bench in CI runs the offset away from 50 % duty yet, and the item is listed in
``signoff/pending``.

With the drawn amplifier in place the first layout gave -0.36 mV at typ with no mismatch, from the drains'
wiring capacitance recharged at every chop (`failure_chop_ota_drain_capacitance.md`); with the drains wired
short it gives -0.067 mV (`signoff sim signoff/thermo.toml offset --corner typ --samples 0`, extracted). In the
`.ci/run` of 21f11a0 (extracted core) 23 of the 30 seeds at slow gave -0.12 to 0.04 mV, but in seeds 5, 16,
19, 20, 21, 28 and 30 the operating point of the preset landed in the start-up state (VB - VA near -200 mV,
SENSE low despite the fixture's `.ic`), and those seeds were still settling at 201 us, so the row reads
-0.514 to 0.277 mV and is listed. The next step is a preset that can't land there, not the amplifier.

The cause was the operating point, not the preset's length: for those seeds Newton, gmin and source
stepping all failed and ngspice's 10 us transient operating point left the circuit part way through its
start-up (`failure_preset_operating_point.md`). With fuller nodesets and a 300 us transient operating point
the row is met: -0.126 to -0.056 mV over the 30 seeds at slow, every seed settled, with unchopped offsets of
-4.57 to 3.61 mV (`signoff sim signoff/thermo.toml offset --corner slow --samples 30`, extracted core of
eight-unit Q1). The ripple over the same seeds at slow is 0.174 mV pp at worst (the same command on the
`ripple` bench). The CLK duty's effect is held by its own row (`clock_duty.md`).
