# READY before VTEMP after a slow VDD ramp

With READY after 33 periods, the 1 ms VDD ramp at slow (ss, -40 C, VDD ramping to 2.7 V with PD low) raises
READY at 1049 us, while VTEMP settles at about 1130 us (`startup_ramp`, slow, by hand on the schematic
blocks with the extracted core). The 10 us ramp, the wake from PD and the DVDD-last case pass at slow.

The VDD detector trips at about 2.1 V at slow, so the count starts about 230 us before VDD reaches 2.7 V.
Until VDD arrives VBG stands about 70 mV high and VTEMP far above its final value, and the sample-and-hold
brings them down only after VDD has arrived at 1005 us. The old count of 100 periods hid this behind 820 us.
This note first gave the loop's headroom as the cause. That was wrong: operating points of the awake fixture
keep the loop balanced down to 2.2 V at slow, and the error is the loop amplifier's Miller capacitor pulling
an input error in proportion to dVDD/dt (`failure_supply_rejection.md`).

At fast the same case raised READY at 977 us, before VDD had finished its ramp to 3.6 V at 1005 us, and the
run, which then ended at 984 us, still moved VTEMP by 1 mV in its last 32 us.

A second attempt checked the count alone: the sequencer synthesised with one count of 64 periods for every
release, and `startup_ramp` run 600 us past VDD passing 2.3 V (`signoff sim` at slow and fast, commit
70376a0). READY rose 1292 us after the ramp began at slow and 1220 us at fast, 160 and 152 us after VTEMP
had settled. It was not landed, because one count of 64 would put READY about 532 us after PD falls, past
the 300 us of `wake_ready_time`.

The plan after it, a flop set by VDD_OK low and cleared by PD, would have set on every wake, because
`downshift` holds VDD_OK low for about 5 us after PD falls. The third attempt, a timer in `logic_switch` on
the switched logic supply that raised POWER_UP 41 to 195 us after that supply came up, chose 50 periods when it
was high at the reset release. It met the 1 ms ramp with PD low (48 us at slow, 24 us at fast on commit
d10557f), but READY still rose 88 to 112 us before VTEMP settled in three other sequences: PD held high until
700 us into a 1 ms ramp to 2.7 V at slow, VDD and DVDD ramping together over 1 ms at slow, and a 1 ms ramp to
3.6 V with DVDD at 1.08 V at fast, where the detector trips near 2.08 V and VTEMP settles only about 120 us
after the ramp ends.

The count now measures VDD's absence digitally (`doc/sequencer.md`). A second clock gate on CLK runs while
PD is low and VDD_OK is low, and 4 of its edges in one stretch set a flag `late`, which only PD clears. The
gate, the measure and the flag stay on the unswitched DVDD, so that PD can clear them. The
sequencer reads the flag at the two edges that hold its count in reset and counts 72 periods instead of 33
when it is set. A wake holds VDD_OK low for at most 10 us after PD falls, under the 24 us that 4 edges need,
and the three sequences above hold it low for 70 us or more. The 72 periods put READY 584 us or more after
VDD_OK rises, against the 561 us from the earliest trip to VTEMP settled after a 1 ms ramp to 3.6 V, with
20 us of margin. With `signoff sim` on the tree of this change (bgr_core and chop_ota extracted, the other
blocks as schematics), READY rose 224 us (`sequence_pd_in_ramp`, slow), 200 us (`sequence_together`, slow)
and 72 us (`sequence_dvdd_low`, fast) after VTEMP had settled, and the 10 us ramp took the short count, 88 us
after VTEMP (`startup`, slow). PD falling after the trip while VDD still ramps takes the short count and is
not covered, so the datasheet excludes it until VTEMP holds while VDD moves.
