# downshift: DVDD settling delay too short

The first timer, a 0.3/30 um PMOS charging a 20 x 20 um MIM capacitor, let OK rise about 1.8 us
after the DVDD detector tripped in the 10 us DVDD ramp (typ and fast), short of the 2 us. The
bench's first check only asked that DVDD was above 0.85 V 2 us before OK rose, which the 0.93 V
trip met by itself, so it passed. The fix halves the charging current (l = 60 um) and enlarges the
capacitor to 24 x 24 um, which gives 4.8 to 5.2 us over the corners and still lets OK rise within
10 us of PD falling; the bench now also measures from the detector's own trip (net dvdd_low).
