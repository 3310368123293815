# VTEMP follows a moving VDD

While VDD moves, the bandgap loop holds VB - VA away from zero by an error that follows dVDD/dt, and VBG and
VTEMP move with it. A 1 ms ramp to 3.6 V at fast (3.6 mV/us) holds VBG at 1.137 V against its settled
1.066 V and VTEMP at 2.567 V against 2.023 V until the ramp ends, and both return within about 50 us of
the end (`signoff sim signoff/thermo.toml sequence_dvdd_low --corner fast`, extracted core, commit
adf0af7 with the power sequences added). The earlier note on the slow ramp gave the loop's headroom as the
cause. It is not: operating points of the awake fixture keep the loop balanced down to 2.2 V at slow, and
move VTEMP by under 1.1 mV from 2.7 to 3.6 V at every corner.

## Cause

The loop amplifier's Miller capacitor (5.4 pF) sits between its output, which must follow VDD because GATE
and the filter are referred to VDD, and its Miller node O1, which the NMOS second stage holds at one VGS
above VSS. A moving VDD therefore draws C x dVDD/dt through the capacitor, and the first stage can only
supply that current with an input error of C x dVDD/dt / gm1. At 3.6 mV/us that is 19 nA, and with gm1
near 2.5 uS an error of about 8 mV, 70 mV of VBG, which is what the ramp shows. In the same run O1 stays
at 0.96 to 0.97 V through the ramp and settles 20 mV lower after it, as a node referred to VSS should.
The same holds for a tone. With 50 mV pp of 10 kHz on VDD at typ (`supply_ripple`, with GATE, the
amplifier's output, O1, VA and VB saved in a scratch copy), VB - VA swings 6.2 mV pp, which is C x dVDD/dt /
gm1 for the 2.8 uS of one pair side at its share of the tail (3.0 mV peak, 3.1 mV in the run), and VBG and
VTEMP swing 51 and 385 mV pp. The amplifier's output, and with it GATE through the sample-and-hold, does not
follow VDD: VDD - LOOP swings 38 mV pp and VDD - GATE 36 mV pp, while O1 swings only 17 mV pp. VB - VA then
lies 14 degrees from VDD rather than 90 degrees ahead of it, in phase with VDD - GATE, because at 10 kHz the
loop's own response mixes with the core's answer to the mirror's changing gate-source voltage. The mechanism
is the one above: the capacitor ties the output to a node that stays with VSS, and the loop has to hold an
input error to pull it along.

## Attempts at the loop amplifier

Every attempt keeps the pair, its tail and the 5.4 pF capacitor, so the loop's gain per period stays
where it was, and makes O1 a node referred to VDD: a folded first stage with NMOS sinks and cascodes,
the chopped mirror load in PMOS at the top, PMOS output switches, and a PMOS second stage with an NMOS
load. Each attempt was judged first on `loopstep` at typ with the amplifier as a schematic
(`signoff sim signoff/thermo.toml loopstep` with the amplifier's `layout` key dropped in a scratch copy).

| attempt | change | `loopstep` |
|---|---|---|
| 1 | folded first stage, load 4 x 4/10 um a side, second stage 4 x 1/14 um on 3.2 uA from the amplifier's bias | oscillates at about 85 us a cycle and grows, 6.7 to 12.6 mV of VBG in two cycles (typ) |
| 2 | as 1, with 1 Mohm or 2.5 Mohm in series with the capacitor | overshoot 47 % (typ) and about 46 % |
| 3 | as 2 with 1 Mohm, load and second stage at a quarter of the current density (4 x 8/5 um, 4 x 2/7 um) | overshoot 25 % (fast); typ stalled in all seven attempts of the runner |

The cause is the amplifier's own bias, which is a copy of the core's current. When GATE falls the core
carries more current, so does the second stage's load, and the Miller node must move for the second stage
to carry it. The capacitor carries that move to the output, and with a PMOS second stage its sign lowers
GATE further. With the committed NMOS second stage the same path has the other sign and damps the loop,
which is why the committed loop steps with 0.15 % overshoot on the schematic. Two runs with ideal sources in scratch decks
confirm it: the whole amplifier on a fixed 3.25 uA steps with 14 % overshoot, and only the second stage
on a fixed 1.6 uA with 4.1 %, or 0.18 % with 1 Mohm in series with the capacitor (typ). A copy of the
bias held on 1.35 pF and refreshed through a 96 fF switched capacitor every period (about 110 us) keeps
the loop damped, but leaves a slow tail of 4 to 6 % of each step and kicks VBG by 1 to 3 mV when the
start-up bypass opens.

## What the next attempt needs

The second stage and the load of the first must carry currents that follow the core's over temperature
and process, so that O1 rests at the load's gate, but not over the loop's own time scale. A bias
reference of its own for the amplifier (a self-biased cell on an rsil resistor, which tracks the core's
current over temperature) with 1 Mohm in series with the Miller capacitor is the candidate. Until then
`supply_ripple` and `line_step_recovery` stand in `signoff/pending`, the sequencer's long count covers the
power sequences that end a VDD ramp after the detector has tripped (`sequencer.md`), and the datasheet
excludes PD falling while VDD still ramps above the trip.
