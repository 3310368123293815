# READY before VTEMP after a slow VDD ramp

With READY after 33 periods, the 1 ms VDD ramp at slow (ss, -40 C, VDD ramping to 2.7 V with PD low) raises
READY at 1049 us, while VTEMP settles at about 1130 us (`startup_ramp`, slow, by hand on the schematic
blocks with the extracted core). The 10 us ramp, the wake from PD and the DVDD-last case pass at slow.

The VDD detector trips at about 2.1 V at slow, so the count starts about 230 us before VDD reaches 2.7 V.
The loop amplifier's input pair, at a W/L of 0.1 with a tail of 1.3 uA, needs about 1.45 V of VSG above
VA, so the loop holds its balance only once VDD is within tens of millivolts of 2.7 V. Until then GATE sits
low, VBG rises to about 1.15 V and VTEMP to about 0.9 V; the start-up window closes at about 880 us, and
the sample-and-hold brings VTEMP down only after VDD has arrived at 1005 us. The old count of 100 periods hid
this behind 820 us.

At fast the same case raised READY at 977 us, before VDD had finished its ramp to 3.6 V at 1005 us, and the
run, which then ended at 984 us, still moved VTEMP by 1 mV in its last 32 us.

A second attempt checked the count alone: the sequencer synthesised with one count of 64 periods for every
release, and `startup_ramp` run 600 us past VDD passing 2.3 V (`signoff sim` at slow and fast, commit
70376a0). READY rose 1292 us after the ramp began at slow and 1220 us at fast, 160 and 152 us after VTEMP
had settled. It was not landed, because one count of 64 would put READY about 532 us after PD falls, past
the 300 us of `wake_ready_time`.

The plan after it, a flop set by VDD_OK low and cleared by PD, would not have told the cases apart: the
sequencer's supply is switched off under PD, and after a wake `downshift` holds VDD_OK low for its 5 us
DVDD delay while the sequencer is already powered, so every wake would have looked like a power-up. What
does differ is how long the sequencer's supply has been up when VDD_OK rises.

The repair, the third attempt: a timer in `logic_switch` (sixteen 0.3/10 um PMOS in series charging 1.35
pF from the switched supply, emptied by PD) raises POWER_UP 41 to 195 us after that supply comes up, and
the sequencer reads it at the two edges that hold its count in reset and counts 50 periods instead of 33
when it is high (`doc/sequencer.md`). With `signoff sim signoff/thermo.toml startup_ramp` at slow and fast,
and the other start-up benches and `whole` at typ, on the tree of this change (bgr_core and chop_ota
extracted, the other blocks as schematics):

| case | corner | READY | margin to VTEMP settled |
|---|---|---|---|
| 1 ms VDD ramp, PD low | slow | 1180 us after the ramp begins | 48 us |
| 1 ms VDD ramp, PD low | fast | 1108 us | 40 us |
| 10 us VDD ramp, PD low (long count) | typ | 420 us | 240 us |
| DVDD last (short count) | typ | 292 us | 88 us |
| wake from PD, `whole` (short count) | typ | 284.02 us after PD falls | 88.02 us |

The wake is unchanged. The VDD cases now run 560 us past VDD passing 2.3 V, and the 10 us ramp 530 us.

With Q1 of 32 units (the third attempt of `failure_trim_seeds.md`) the last CI, on commit d10557f, gives READY
1180 and 1108 us after the ramp begins, 48 us (slow) and 24 us (fast) after VTEMP has settled.
