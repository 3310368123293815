# Loop offset attempts

The loop offset row holds mean +-3 sigma of 30 seeds at slow, 2.7 V, -40 C within 0.3 mV. Each attempt is
the ``offset`` bench over the row's 30 seeds, on the schematic.

| attempt | loop amplifier | chopped, mean +-3 sigma | unchopped, mean +-3 sigma | run |
|---|---|---|---|---|
| 1 | pair 1/10 um at 0.25 uA a side, 5.4 pF Miller capacitor | -0.356 to 0.238 mV | -20.9 to 20.3 mV | full ``signoff run`` |
| 2 | pair 2/10 um at 0.5 uA a side, 10.8 pF Miller capacitor | -0.360 to 0.229 mV | -18.7 to 17.3 mV | ``signoff sim signoff/thermo.toml offset --corner slow`` |
| bench | attempt 1's amplifier, bench supplies through 1 ohm with 100 pF of decoupling | -0.220 to 0.126 mV | -19.1 to 20.5 mV | ``signoff sim signoff/thermo.toml offset --corner slow`` |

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
