# CLK duty

The macro accepts a CLK duty of 49 to 51 %. The chopped loop's residual offset moves with the duty D by about
Vos x (2D - 1), where Vos is the loop amplifier's unchopped offset, so the range is held by running the
offset bench at both ends on the two seeds whose unchopped offset is largest in each direction.

The seeds come from the 30-seed offset run at slow (`signoff sim signoff/thermo.toml offset --corner slow
--samples 30`, extracted core of eight-unit Q1): seed 8 has the most positive unchopped offset, 3.61 mV, and
seed 14 the most negative, -4.57 mV. `benches/offset_duty.py` names them, and the project row
`loop_offset_duty` runs them at slow with CLK high for 49 and 51 % of its period. A change to the circuit
that reorders the mismatch draws needs the two seeds read again from a fresh 30-seed run.

| seed | unchopped | 49 % | 50 % | 51 % |
|---|---|---|---|---|
| 8 | 3.61 mV | -0.200 mV | -0.120 mV | -0.041 mV |
| 14 | -4.57 mV | 0.033 mV | -0.069 mV | -0.171 mV |

The 49 and 51 % figures are from `signoff sim signoff/thermo.toml offset_duty --corner slow --samples 2 --at
duty=0.49,0.51`, the 50 % ones from the 30-seed run above, all with the extracted core. The shifts, -0.080
and +0.079 mV for seed 8 and +0.102 and -0.102 mV for seed 14, are 1.1 to 1.2 times Vos x (2D - 1). The
limit is +-0.3 mV, so the worst end leaves 0.10 mV. At 48 % the same arithmetic takes seed 8 to about
-0.28 mV, which is why the range is not wider.
