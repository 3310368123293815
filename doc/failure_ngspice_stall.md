# ngspice stalls at clock edges

Long transients of the whole analog top stop with "Timestep too small" at a chopper or clock edge, most
often naming Q1's VBIC instance, sometimes a node. The stall is deterministic for a given deck and corner,
and it moves when anything in the deck changes.

What was found in by-hand runs of the schematic in a scratch folder (those decks and logs were not kept):

- The kit-cell sequencer alone stalls at a clock edge once its supply has any series resistance; with an
  ideal DVDD source it runs.
- Supplies through 0.01 to 2 ohm stall the whole top at the first edges; ideal supply sources do not.
- With the phases driven from sources through 1 kohm, the loop with the trim string and the VTEMP stage ran
  1 ms at all three corners. Adding the switching level shifter and the first clock generator made it stall
  between 250 and 470 us.
- With the first clock generator (long-channel delay chains) and the clock level shifter in place, 480 us of
  the loop took about four times as long as with source-driven phases, and one stall named its output node. It was replaced by one with MIM-loaded inverter delays, which meets the same rows.
- Replacing the HBTs with plain diodes did not cure the analog top, so the HBT is where the Newton step
  fails rather than why.
- ``rshunt=1e12`` (3 pA per node at 3.3 V) cured the stall in the loop with the level shifters, and is in
  the project's ``[spice] options``. Looser ``abstol``, ``chgtol``, ``trtol``, ``gmin``, ``maxord=1``,
  trapezoidal integration, KLU, smooth sources without breakpoints and a 10 to 20 ns step limit each moved
  the stall without removing it.

The fix that holds is to keep each run short. Settled benches start from the mean of the loop's two held
phases and run 122 to 154 us, 15 to 19 chopper periods, which settles VTEMP to about 0.1 mV (the start is
described in `run_times.md`). A stall repeats the run with a perturbed step or at the project's tolerance
(`benches/attempt.py`). The whole-circuit and start-up benches, which
must wake from PD, stalled within 5 us of PD falling, at the first clock edge or as VDD_OK rose, as long as
they ran the kit-cell sequencer at transistor level. They now run the sequencer's gate-level netlist in
Icarus through d_cosim (`failure_cosim.md`), with the level shifters, the logic switch and every analog block
still at transistor level, and complete at typ, slow and fast. The power-down bench keeps the kit cells at
transistor level, for their leakage, and completes because PD stays high through it. Since the change,
the macro's benches feed VDD and DVDD through 1 ohm with 100 pF of decoupling, and every run listed in the
README completed, none needing more than two attempts. The cause of the stalls inside ngspice or the kit's
OSDI models was not found.
