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

What a repair needs: a count after a power-up that is longer than after a wake from PD, about 47 periods at
slow, or a VDD-present threshold that tracks the loop's own headroom. The first needs no state that survives
PD: in the ramp case PD is low and the sequencer is powered while VDD_OK is still low, so a flop on CLK_G that
holds its value, set asynchronously by VDD_OK low and reset by PD, can pick the longer count, and a wake from
PD, with VDD_OK already high, keeps the short one. The kit's flop with both an asynchronous set and reset is
the scan flop, and the flop's state as the switched logic supply returns needs its own case in the reset test.
At fast the count from the detector's trip at about 2.2 V must also outlast the rest of the ramp, about 390
us, so the power-up count would be about 64 periods. The longer count also lengthens the VDD-ramp and
DVDD-last cases by about 200 us each. The second needs a new detector. Neither is built yet, and
`startup_slow_ramp` stands in `signoff/pending` with one attempt.

At fast the same case raised READY at 977 us, before VDD had finished its ramp to 3.6 V at 1005 us, and the
run, which then ended at 984 us, still moved VTEMP by 1 mV in its last 32 us. The case now runs until at
least 100 us after VDD has reached its final value.

A second attempt checked the count alone: the sequencer synthesised with one count of 64 periods for every
release (`N_READY = 64`, so READY comes 66 periods after release), and `startup_ramp` run 600 us past VDD
passing 2.3 V, `signoff sim` at slow and at fast on the tree of commit 70376a0. Both cases were met: READY
rose 1292 us after the ramp began at slow and 1220 us at fast, 160 us and 152 us after VTEMP had settled,
so VTEMP settles about 1130 us and 1070 us after the ramp begins. The margins say a power-up count of about
48 periods would hold both with 20 us to spare. It was not landed, because a single count of 64 would put
READY about 532 us after PD falls, past the 300 us of `wake_ready_time`; the longer count has to follow a
power-up only, which needs the flop described above. Two attempts are recorded.
