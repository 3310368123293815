# Settled benches after the wake redesign

Two settled figures failed on their first runs after the wake was redesigned.

**Typical transfer.** `transfer_shift` read -0.129 C against its +-0.1 C row (`tempco`, typ, by hand,
schematic blocks with the extracted core): the loop amplifier's larger bias moved VTEMP at typ by 1.8 mV,
and `benches/transfer.json` still held the earlier design's fit. It was written again by the same pipe as
`make transfer` from that typical tempco run (14.068 mV/C through 1.1854 V), and the row read 0.001 C in CI.

**The model's wake run.** The model bench failed at slow in the `.ci/run` of 586d2c9: the unchopped loop's
wake still moved 0.22 mV in its last four periods at 305 us, beyond the 0.14 mV drift tolerance, because
the unchopped loop settles with a ratio of about 0.72 a period at slow. The run now lasts 405 us, where it
moved 0.004 mV (the `.ci/run` of 48219b9).
