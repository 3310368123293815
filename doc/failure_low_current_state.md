# Low-current state after wake

After PD fell, the core first sat in a low-current state, VBG at 0.60 to 0.75 V with VB - VA near -48 mV,
for 250 to 440 us, and left it only after the start-up window had closed. Three things made it:

- The loop amplifier's bias was a copy of the core's current, so it collapsed with the core and the
  amplifier was too weak to pull GATE down, although VB - VA had the sign that asks for it.
- The start-up detector watched VBG > 0.6 V, which the low-current state already meets.
- The filter's bypass closed only with SU_EN, about 28 us after PD fell, and the loop amplifier's output
  rested at VDD, so the first PH1 samples pulled GATE back up from the start-up point and kicked the Miller
  node O1 to -0.89 V.

The fix:

- A floor reference, a resistor from VDD into an NMOS diode, gives the loop amplifier 0.5 uA whatever the
  core does, beside 0.7 uA copied from the core.
- The detector compares a quarter-size copy of the core's current with a sink from the floor reference and,
  while the copy is the smaller, injects a few uA into VA. The loop amplifier then sees VA above VB and pulls
  GATE down itself. The detector lets go at about 40 % of the core's current.
- The sequencer holds SU_EN high from the moment PD falls (the window is open through reset), so the loop
  runs in continuous time from the first instant.
- Under PD the amplifier's output, GATE and the held sample all sit at VDD, so closing the bypass and the
  first shares move nothing.

A 1 ms VDD ramp with PD low then stopped ngspice at 429 us ("Timestep too small" at Q1, VDD near 1.4 V, at
a clock edge) in all three attempts, with trapezoidal integration and with a looser reltol. With 0.1 fF on
every node (`cshunt=1e-16`) the same deck ran through, so that is now the second attempt in
`benches/attempt.py`, before the tighter step limits.
