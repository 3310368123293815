# ngspice stalls on the downshift stacks

XM4 (0.3/20 um), XM9 (0.3/30 um) and XM12 (0.3/60 um) of `analog/downshift.spice` were rebuilt as
stacks of 0.3/10 um units (2, 3 and 6). With each inner node drawn as minimum diffusion
(as = ad = 0.087p, ps = pd = 1.18u on every unit end), the downshift bench met its rows at typ and
slow but stopped at fast with "Timestep too small" at 1135.3 us, naming node vdd, during the 10 us
DVDD ramp (`signoff sim signoff/thermo.toml downshift --corner fast -j 2 --out build/signoff/crossings_ds_fast`).
The single long devices ran at every corner.

The stall is deterministic for a deck but moves with any small change, so each version was also run
from scratch copies of the bench deck with its supply resistors moved by up to 10 % (8 decks at each
of typ, slow, fast and the four crossings, two such sets). Runs that stalled:

| version | first set | second set |
|---|---|---|
| single long devices | 0 of 56 | 0 of 56 |
| stacks, minimum inner diffusion | 16 of 56 | not run |
| stacks, inner ends as the kit's own device ends (0.102p, 1.28u) | 9 of 56 | not run |
| stacks, inner ends 1 um long (0.3p, 2.6u) | 3 of 56 | not run |
| stacks, inner ends 2 um long (0.6p, 4.6u) | 0 of 56 | 3 of 56 |

Stalls fall on the DVDD ramps and the VDD trip, as dvdd_low or vdd_sense switches. In a scratch copy
of the kit's model cards, turning off impact ionisation in the hv PMOS card (swimpact = 0) removed
every stall of the minimum-diffusion stacks (0 of 56), and turning it off in the NMOS card did not
(10 of 56), so the Newton failure lies in the PMOS impact-ionisation current of stacked units. On the
minimum-diffusion stacks, a step limit of 0.5 us in the bench did not help (12 of 56), and cshunt = 1e-15
in the options left 1 of 56.

Fix: the inner stack nodes were drawn as 2 um of diffusion, and later, with the DVDD trip's new pull-up,
as 4 um (1.2p, 8.6u), which adds about 1 fF a node and a few pA of power-down leakage. The stall table of
that version is in `failure_crossing_downshift_trip.md` (3 of 119 decks). It lowers the stall rate but
does not remove it, so a deck change near the downshift can still stall there; the macro's benches retry a
stalled run (`benches/attempt.py`).
