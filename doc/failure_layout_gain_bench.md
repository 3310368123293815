# Open-loop gain bench loaded the output

The first version of `benches/chop_ota_gain.sp` closed the DC loop with 1 Mohm from OUT to INN and
1 F from INN to ground. It printed 68.1 to 70.4 dB at the three corners on the schematic, against
90.1 to 90.3 dB with 1 Gohm in the same place.

Cause: the 1 Mohm sat across the amplifier's output, whose own resistance is far higher at 0.5 uA,
so the bench measured the gain into 1 Mohm. The 1 Gohm version loaded the output much less, but
OUT then sat 4.2 mV above the input, which matches a few pS of node shunts (rshunt = 1e12 and
gmin) on INN drawing current through that resistor.

Fix: a unity voltage-controlled source buffers OUT, and the 1 Mohm and 1 F low-pass sit after it.
The output sees no load but the 1 pF, and the operating point stays at the 0.7 V input:

    signoff sim signoff/chop_ota.toml chop_ota_gain --corner typ --schematic -j 2 --out build/signoff/layout_a_gain

prints gain_db = 90.129 at typ (90.372 slow, 90.273 fast), on the schematic.
