# Trim over seeds: the reference diode's mismatch

With the VTEMP stage at 1.6 mV of input sigma, the 30-seed trim run at typical (`signoff sim
signoff/thermo.toml trim27 --corner typ -j 2 --out build/signoff/vtemp_trim27`, schematic blocks with the
extracted core) still missed both of its rows: 7 of 30 seeds needed a code outside 1 to 30, and 12 of 30
stayed outside +-3.0 C after trim at -40 or 85 C. The untrimmed VTEMP at 27 C spread by 9.95 C sigma, against
the 1.4 C that the stage alone gives.

The cause is the bandgap core's reference diode. Q1 is one npn13G2 emitter, and the kit's HBT card draws
its area with a 10 % sigma, about 2.5 mV of VBE. VBG carries the difference VBE(Q1) - VBE(Q2) multiplied by
4 R2 / R1, about 6.9, so Q1 alone moves VBG by 16.6 mV sigma and VTEMP by 126 mV sigma. Because that error is
proportional to absolute temperature it also tilts the slope, which a one-point trim can't take out.

The figures come from seeded operating points of the VTEMP loop-gain deck with the chopper frozen and the
loop amplifier's mismatch masked, 40 seeds a group (`build/vtemp/sources.py`, schematic blocks with the
extracted core):

| mismatch drawn on | VBG sigma | VTEMP sigma |
|---|---|---|
| every block but the loop amplifier | 20.4 mV | 163 mV |
| core HBTs | 18.4 mV | 139 mV |
| Q1 alone | 16.6 mV | 126 mV |
| VTEMP stage | 0 | 21.2 mV |
| bias mirrors | 1.05 mV | 8.0 mV |
| core resistors | 0.42 mV | 3.3 mV |
| trim string | 0.01 mV | 1.6 mV |

Not fixed yet. The fix belongs in bgr_core: Q1, and with it Q2 and Q3, from more emitter units, since the
error falls as the square root of Q1's unit count, and a fresh 30-seed trim run to judge it.
