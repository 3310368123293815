Design review
=============

The plan was reviewed before design work, and a second set of cases was raised against it later. The
table keeps each finding, its severity, what the design does about it and the test or run that covers
it. Where the run does not exist yet, or does not complete, the row says so, and the item is listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - No
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - R1
     - VBE and its slope taken from hand numbers give the wrong sensitivity and trim step.
     - binding rows
     - VBE measured in a by-hand run of the core with ideal bias currents (schematic, typical: 0.708 V at
       5 uA, -1.26 mV/K); R2/R1 of 12 to 7 units (14 to 7 since Q1 became eight units), G = 11,
       VREF at 0.695 of VBG and a 0.92 mV tap set from that run.
     - ``tempco`` at every corner; ``trim_units``; the ``model`` bench's trim rows at every corner, from
       the model with its taps, VBE and VBG taken from block runs at each corner.
   * - R2
     - A slow filter pole in a discrete-time loop rings or diverges.
     - function
     - The amplifier sets the crossover; the filter is a sample-and-hold (z near 0.5); the loop is preset
       through the start-up bypass.
     - ``loopstep`` at every corner.
   * - R3
     - An output chopper outside the first stage leaves the mirror load's offset unchopped.
     - binding rows
     - The output chopper commutates the mirror load (each NMOS is the diode in one phase); the Miller stage
       follows demodulation.
     - ``offset`` at slow over 30 seeds, with the unchopped figure beside it (``doc/loop_offset_attempts.md``).
   * - R4
     - The trim string loads VBG and drifts it against R2.
     - binding row
     - The string draws 1 uA of the 20 uA branch; R2 was sized with the string in place.
     - ``tempco`` with string and tree in place.
   * - R5
     - Large feedback resistors add a pole inside the VTEMP loop.
     - stability
     - Q4 has its own 30 uA branch, Rin is 200 kohm and Rf 2.2 Mohm of rhigh, with a lead capacitor.
     - ``vtemp_ac`` at every corner (schematic, full ``signoff run``: 88.8 degrees worst, at fast).
   * - R6
     - With PD low, a VDD ramp leaves the sequencer unreset and READY early.
     - function
     - The sequencer is reset while VDD_OK is low; the start-up detector acts whenever the macro is awake.
     - Icarus cases with PD never asserted (``tests/test_seq.py``, and the ``supply_ramp`` case of ``seqtb``
       around the model); ``startup`` with PD low, a 10 us VDD ramp at every corner and a 1 ms ramp at slow
       and fast.
   * - R7
     - The level shifter does not flip at ss, -40 C, 1.08 V in, 3.6 V out.
     - function
     - Current-limited pull-ups about an eighth of the pull-down.
     - Project rows ``lvlshift_cold_high_supply`` and ``lvlshift_hot_low_supply`` with their duty rows.
   * - R8
     - Sequencer leakage with decaps breaks the power-down row.
     - binding row
     - Fill cells only, one clock gate at the pin. The flops still leaked 360 nA at fast in simulation, so the
       sequencer's supply is switched off under PD by ``logic_switch``. The flow (``flow.md``) fills with
       sg13g2_fill_1 and _2 only, at 74 % utilisation.
     - ``pd`` at fast, on the Yosys kit-cell netlist. The routed netlist's clock and port buffers are not in
       it; their leakage would pass through ``logic_switch``, which is off under PD, but that was not
       simulated.
   * - R9
     - Switch injection at GATE ripples VTEMP.
     - binding row
     - Sampling at one fixed phase, half-size dummies, 9.6 pF hold and 9.6 pF memory capacitors.
     - ``ripple`` at every corner over 30 seeds, with GATE printed beside it.
   * - R10
     - About 170 settled transients exceed the CI target.
     - CI time
     - Settled runs start from the wake preset and last 200 us; the 30-seed trim run and the model's long
       records are make targets; the model bench runs its five transistor runs beside its block runs.
     - CI wall time in ``doc/run_times.md``.
   * - R11
     - The kit-cell sequencer at transistor level stops ngspice within 5 us of PD falling, so the whole circuit
       never runs.
     - function rows unmeasured
     - The wake benches run the sequencer's gate-level netlist in Icarus through d_cosim, with threshold
       bridges at half of DVDD and output bridges at DVDD with 100 ps edges. Every analog block, the level
       shifters and the logic switch stay at transistor level, and an unknown logic output anywhere in a run
       fails the bench. ``pd`` keeps the kit cells at transistor level for their leakage.
     - ``whole`` and ``startup`` at every corner.
   * - R12
     - After PD falls the core settles first in a low-current state, VBG near one VBE, because the loop
       amplifier's bias collapses with the core and the start-up detector lets go below that state; the
       first samples kick the Miller node O1 to -0.89 V.
     - function
     - A floor reference (resistor from VDD) gives the loop amplifier 0.5 uA beside its 0.7 uA copy of the
       core; the detector compares a copy of the core's current with a sink from that reference and injects
       into VA below about 40 %; SU_EN is high from PD falling; the amplifier output, GATE and the held
       sample all rest at VDD under PD (``failure_low_current_state.md``).
     - Project rows ``wake_o1_floor`` (``whole``, O1 above -0.3 V at every corner) and ``startup_low_current``
       (GATE held where a mirror unit gives a tenth of its current, then let go) at every corner.
   * - R13
     - The unchopped VTEMP stage has about 7.8 mV of input sigma, 6.7 C at VTEMP.
     - temp_error, function
     - Pair and load raised to series units of 256 and 392 um2 a side at the same W/L, 1.6 mV of input sigma
       (``vtemp_stage.md``). The 30-seed run then showed a larger cause in the core: Q1 was one npn13G2
       whose area the kit draws with 10 % sigma, 16.6 mV sigma at VBG (``failure_trim_seeds.md``). Q1 is now
       eight units, Q2 64 and Q3 32, in a 10 x 12 common-centroid array, which brings VBG to about 7.6 mV
       sigma.
     - ``make trim_seeds``: ``trim27`` over 30 seeds at typical, outside CI for its length, on the code and
       the error after trim, with the untrimmed spread beside them; both missed on seed 1 and listed as
       ``trim_seeds``.
   * - R14
     - The chopped residual is about 1 % of a +-20 mV raw offset and misses the loop offset row.
     - binding row
     - Third attempt: pair and load at sixteen times the area in series units, raw offset about +-6 mV
       3 sigma; diagnostic runs on the worst seed point at the sample-and-hold's charge
       (``loop_offset_attempts.md``).
     - ``offset`` at slow over 30 seeds: -0.126 to -0.056 mV once the preset's operating point was mended
       (``failure_preset_operating_point.md``).
   * - R15
     - The start-up row can't fail its named case and never sees READY.
     - start-up row
     - ``cases_started`` counts PD falling and the VDD ramp, which must start as a 10 us ramp and, at slow
       and fast, also as a 1 ms ramp; every named case runs to READY, which must follow VTEMP's settling
       within 1.4 mV; DVDD last is its own row.
     - ``startup`` at every corner; project row ``startup_dvdd_last`` on the ``startup_stress`` bench.
   * - R16
     - The chopped residual follows the CLK duty as Vos x (2D - 1), and no duty range is stated.
     - binding row at a real clock
     - The CLK duty range is stated as 49 to 51 % (``clock_duty.md``).
     - Project row ``loop_offset_duty``: ``offset_duty`` at slow, 49 and 51 %, on the seeds of most positive
       and most negative unchopped offset.
   * - R17
     - The CLK_G PWL of the settled fixtures repeats every 8.0025 us with a 2.5 ns glitch.
     - settled figures
     - The repeated segment ends at 9 us.
     - Read in ``benches/awake_fixture.inc`` and ``benches/analog_fixture_blocks.inc``.
   * - R18
     - Devices 20 to 60 um long rely on the model card far outside the kit's lengths.
     - K and timing
     - bgr_bias's 40 um sink is seven 8 um series units and its 40 um pull-up is gone; downshift's XM4, XM9
       and XM12 are 10 um series units (``failure_crossing_downshift_stall.md`` for the stall this brought).
     - ``loopstep`` and ``downshift`` at every corner.
   * - R19
     - Comments disagree with their devices (Miller capacitor, injected charge, pull-up current).
     - misleading reasons
     - Comments rewritten beside each changed device.
     - Read in the netlists.
   * - S1
     - DVDD rising after VDD with PD low gives no reset to the sequencer.
     - function
     - ``downshift`` holds VDD_OK low until DVDD is above about 0.9 V and for 5 us more.
     - ``downshift`` row ``downshift_cases``; project row ``startup_dvdd_last`` at every corner.
   * - S2
     - The chopped offset follows the CLK duty cycle, which nothing bounds.
     - binding row
     - See R16: the stated range is 49 to 51 %.
     - Project row ``loop_offset_duty``.
   * - S3
     - Temperature error and ripple are judged on schematics.
     - binding rows
     - bgr_core and chop_ota are drawn (``layout.md``) and every bench runs them extracted, capacitance only.
     - Every bench of ``signoff/thermo.toml``; ``signoff/bgr_core.toml`` and ``signoff/chop_ota.toml`` for DRC
       and LVS.
   * - S4
     - Tap mismatch leaves under 1 % of margin on the trim step.
     - binding row
     - Units of 6 um by 20.87 um of rppd, about 0.2 % sigma; nominal step 0.787 C.
     - Project rows ``trim_unit_step`` and ``trim_unit_span`` over 30 seeds at typical.

Changes since the review
------------------------

These changes to the plan were made after the review and have not had one of their own:

- ``logic_switch`` removes DVDD from the sequencer under PD, because its flops leaked 360 nA at fast.
- The start-up detector runs whenever PD is low, not only inside the SU_EN window.
- Settled benches start from the wake preset (loop closed through the start-up bypass, chopper held in PH1)
  instead of waking from PD, and a stalled ngspice run is repeated with a tighter step limit.
- Settled decks run a 300 us transient operating point wherever Newton, gmin and source stepping fail,
  because the default 10 us left seven seeds in the start-up state (``failure_preset_operating_point.md``).
- The 1 ms VDD ramp runs at slow and fast only, the corners that R6 names; at typ it was the longest run
  of CI (about 35 minutes of CPU and a stall at 517 us).
- The one-point trim over 30 seeds left CI for ``make trim_seeds``, because it took about a quarter of CI's
  CPU time.
- The npn array of bgr_core grew from 25 to 120 devices (Q1 of eight units) to bring the trim over seeds
  within its range (``failure_trim_seeds.md``).
