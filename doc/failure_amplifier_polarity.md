# Amplifier input polarity

The first loop run drove GATE the wrong way, and the first chain run sent VTEMP to the rail. In both
two-stage amplifiers the Miller stage inverts, so the pair input on the diode side of the mirror is the
inverting one. The loop amplifier's input chopper now routes INP to the pair side whose drain is the output
in each phase, and the VTEMP stage takes FB on the diode side.
