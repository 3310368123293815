# Interface blocks

Three small blocks on sg13_hv MOS carry signals between the DVDD logic and the VDD analog domain.
All figures below are from schematic simulations (ngspice 45, the kit's corner models, no wire
loads), one run per corner of the bench named beside them.

## lvlshift

Shifts a DVDD-level input to VDD. The input's complement comes from an hv inverter on DVDD, which
at 1.08 V and -40 C is still fast enough for a 125 kHz clock, so no low-voltage device is used. Two
2 um hv NMOS pull the nodes of a cross-coupled PMOS pair whose 0.3/5 um devices limit the pull-up
to about an eighth of the NMOS current at ss, -40 C, 1.08 V in and 3.6 V out, so the latch flips
at every allowed crossing. Once flipped it draws only leakage. Output inverters drive about 50 fF.
The load on IN, from the charge drawn through the 1 kohm source, is 10 to 11.6 fF.

| port | dir | domain | function |
|---|---|---|---|
| DVDD | supply | 1.08-1.32 V | input inverter |
| VDD | supply | 2.7-3.6 V | latch and outputs |
| VSS | supply | 0 V | |
| IN | in | DVDD | logic input |
| OUT | out | VDD | equal to IN |
| OUTB | out | VDD | complement of IN |

`benches/lvlshift.sp`, schematic:

| corner | VDD | DVDD | flips | delay_ns | duty_error_ns | i_static_na |
|---|---|---|---|---|---|---|
| typ (tt, 27 C) | 3.3 | 1.2 | 1 | 6.84 | 5.70 | 0.00096 |
| slow (ss, -40 C) | 2.7 | 1.08 | 1 | 8.19 | 6.76 | 0.000012 |
| fast (ff, 85 C) | 3.6 | 1.32 | 1 | 6.42 | 5.50 | 0.143 |
| ss, -40 C | 3.6 | 1.08 | 1 | 6.39 | 4.91 | 0.000019 |
| ff, 85 C | 2.7 | 1.32 | 1 | 8.77 | 7.87 | 0.091 |

## downshift

Gives OK, a DVDD-level flag, high only when VDD is present, DVDD has been up for a while and PD is
low. A PMOS with its gate on DVDD and its source on VDD, against a sink of two 0.3/10 um NMOS in
series, trips when VDD is about 1 V above DVDD. A 0.6/2 um NMOS pair with its gates on DVDD trips near
0.95 V of DVDD against a pull-up from VDD. Between 41 and 81 % of that pull-up at the trip is a mirrored copy of the
current that a matching NMOS, also gated by DVDD, drives into 196 kohm of rhigh. The copy grows more slowly than the
pair's current, does not follow VDD and is larger when hot, so the trip stays within 0.88 to 1.01 V at
the corners below and at the crossings of `crossings.md`. A keeper of three 0.3/10 um PMOS, gated by DVDD, holds the node high
while DVDD is absent or PD has cut the reference. The trip then releases a timer, six 0.3/10 um PMOS in
series charging a 24 x 24 um MIM capacitor into an inverter that trips high. A NAND on DVDD combines
the three. Its pull-downs are long so that inputs floating below 1 V while VDD is absent keep OK low.
With PD high every branch is cut off and the timer is emptied, so releasing PD runs the timer again.
Every long device is a stack of units of at most 10 um, whose inner nodes are drawn as 4 um of
diffusion because ngspice stalls more often with less (see `failure_crossing_downshift_trip.md`).

| port | dir | domain | function |
|---|---|---|---|
| VDD | supply | 2.7-3.6 V | detectors and timer |
| DVDD | supply | 1.08-1.32 V | sensed, and the output gate |
| VSS | supply | 0 V | |
| PD | in | DVDD | high = power down, OK low |
| OK | out | DVDD | VDD present and DVDD settled |

`benches/downshift.sp` runs five cases in one transient: VDD ramps of 10 us and 1 ms with DVDD up,
DVDD ramps of 10 us and 1 ms with VDD up, and a PD pulse. A VDD case passes when OK stayed low
before the ramp and rose only with VDD at 2.0 V or more. A DVDD case passes when OK rose at least
2 us after the DVDD detector (net dvdd_low) tripped and with DVDD at 0.85 V or more 2 us before.
The PD case passes when OK stayed low under PD and rose between 2 and 10 us after its release. Schematic, from
`signoff sim signoff/thermo.toml downshift --corner CORNER -j 1 --out build/signoff/dsfix_CORNER`:

| corner | cases_ok | i_pd_na | t_ok_us | VDD at OK, 1 ms ramp | DVDD at the trip, 1 ms ramp | DVDD 2 us before OK, 1 ms ramp | current, PD low |
|---|---|---|---|---|---|---|---|
| typ (tt, 27 C, 3.3 / 1.2 V) | 5 | 0.348 | 4.79 | 2.29 V | 0.947 V | 0.961 V | 3.27 uA |
| slow (ss, -40 C, 2.7 / 1.08 V) | 5 | 0.287 | 5.07 | 2.08 V | 0.881 V | 0.891 V | 1.60 uA |
| fast (ff, 85 C, 3.6 / 1.32 V) | 5 | 0.476 | 4.98 | 2.49 V | 1.010 V | 1.039 V | 5.65 uA |

In the 10 us DVDD ramp OK rose 4.9 us (typ), 5.2 us (slow) and 5.2 us (fast) after the DVDD
detector tripped. The four crossings of `crossings.md` meet every row as well, with the trip between
0.895 V (ff, 85 C, 2.7 V, 1.32 V) and 0.983 V (ss, -40 C, 3.6 V, 1.08 V).

## clkgen

Makes two non-overlapping phases and their complements from the shifted 125 kHz clock. Each phase
comes from a three-input NOR of the clock, the other phase's delayed copy and PD_H. The delay is two
minimum inverters, each loaded with a 0.86 pF MIM capacitor, so the gap moves only with the MOS current.
PHxB is taken one inverter ahead of PHx. An earlier version with 0.5/5 um delay chains met the same
rows but stalled long ngspice runs of the whole analog top (see `failure_ngspice_stall.md`).

| port | dir | domain | function |
|---|---|---|---|
| VDD | supply | 2.7-3.6 V | |
| VSS | supply | 0 V | |
| CLK | in | VDD | 125 kHz clock |
| PH1, PH1B | out | VDD | high while CLK is high, and its complement |
| PH2, PH2B | out | VDD | high while CLK is low, and its complement |
| PD_H | in | VDD | high = PH1 = PH2 low, PH1B = PH2B high |

`benches/clkgen.sp`, 150 fF on each output, schematic. The gap is taken at 10 % of VDD and the skew at
half VDD. From `signoff sim signoff/thermo.toml clkgen --corner typ`: non-overlap 16.9 ns, slowest edge
1.48 ns, skew 0.98 ns. A hand run of the same circuit gave gaps of 13.4 ns at ff, 3.6 V, 85 C and
24.2 ns at ss, 2.7 V, -40 C. The power-down current with CLK still running is 11 nA at typ, because the
input inverter still toggles. In the macro CLK_G is gated at the pin and clamped low under PD, so the
clock does not run there.
