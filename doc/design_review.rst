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
       around the model); ``startup`` with PD low and a 10 us VDD ramp at every corner; project row
       ``startup_slow_ramp``, a 1 ms ramp at slow and fast, which READY after 33 periods misses
       (``failure_slow_ramp_ready.md``, in ``signoff/pending``).
   * - R7
     - The level shifter does not flip at ss, -40 C, 1.08 V in, 3.6 V out.
     - function
     - Current-limited pull-ups about an eighth of the pull-down.
     - Project rows ``lvlshift_cold_high_supply`` and ``lvlshift_hot_low_supply`` with their duty rows.
   * - R8
     - Sequencer leakage with decaps breaks the power-down row.
     - binding row
     - Fill cells only, one clock gate at the pin. The flops still leaked 360 nA at fast in simulation, so the
       sequencer's supply is switched off under PD by ``logic_switch``, all but the measure of VDD's absence
       (R27), which stays on DVDD and leaks about 112 nA at fast. The flow (``flow.md``) fills with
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
     - Settled runs start from the mean of the loop's two held phases and last 122 to 154 us, at a reltol
       of 1e-3 first; the 30-seed trim run and the model's long records are make targets.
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
     - ``cases_started`` counts PD falling and the 10 us VDD ramp; the 1 ms ramp at slow and fast and DVDD
       last are rows of their own; every ramp case runs to READY, which must follow VTEMP's settling within
       1.4 mV.
     - ``startup`` at every corner; project rows ``startup_slow_ramp``, ``startup_dvdd_last`` and
       ``startup_low_current``, each on a bench of its own.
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
   * - R20
     - The kit draws each npn13G2's area with 10 % sigma, so the 8 : 64 pair carries about 1.8 % sigma on
       Delta VBE; a VBG-scale trim takes out its offset at 27 C but not its tilt, and about one part in five
       would miss the 24 C span at fast.
     - trim rows, temp_error over parts
     - Partly: Q1 of 32 units at four times Q2's current cuts Delta VBE's error to 1.04 % sigma
       (``sigma_budget.md``); the 0.8 % aim and the span at every seed are not reached, and the budget says
       what a further change needs.
     - ``make trim_seeds`` at typ (30 seeds), slow and fast (10 each), recorded in ``trim_seeds.md``;
       listed as ``trim_seeds`` in ``signoff/pending``.
   * - R21
     - The sequencer's d_cosim outputs drove the level shifters at the parameter dvdd whatever DVDD was, and
       the DVDD-domain sources swung while DVDD was 0 V, so ``startup_dvdd_last`` judged an unreachable
       state; ``downshift``'s case_e passed on any delay.
     - a start-up row
     - Each output bridge drives an sg13g2_buf_1 at transistor level on the sequencer's switched supply
       (``benches/seq_cosim.inc``); PD, CLK and T are unit waveforms times the DVDD source; case_e asks for
       the stated 2 us floor and at most 10 us.
     - ``startup_dvdd_last`` at every corner; ``downshift`` at every corner.
   * - R22
     - A chopper that stopped after the wake would pass every wake row.
     - function
     - ``whole`` counts the rising PH1 edges of its last 100 us.
     - Project row ``wake_chopper_runs`` (at least 12) at every corner.
   * - R23
     - Settled figures were read from fixed windows with no test that the run had settled.
     - settled figures
     - ``meas.settled_drift`` compares the mean of the last periods with as many before them and fails
       beyond each bench's tolerance (``measurement.md``); every settled bench prints its drift.
     - ``tests/test_meas.py`` (a ramp, a step, a settling tail, a garbled file); every settled bench.
   * - R24
     - ``loopstep`` included the block schematics after the signoff netlist, which ngspice ignored with a
       warning.
     - misleading deck
     - The includes are gone.
     - ``benches/loopstep.sp`` and its run log read.
   * - R25
     - Comments held at typ only or named the wrong quantity.
     - misleading reasons
     - Rf is 22 units (G = 11); the loop amplifier's tail and bias, the floor, the detector's release and
       XMA's VSG are given at each corner from an operating point of the loop fixture at each corner.
     - Read in ``bgr_bias``, ``chop_ota`` and ``vtemp_amp``.
   * - R26
     - The wake spent 820 us: a slow climb of the Miller node on the floor current, a bypass that closed
       before the core arrived at slow, and a fixed count of 100 periods.
     - wake time
     - A boost of the loop amplifier's bias while the detector injects, a filter of shorter memory (12 pF
       and 3.3 pF), a 12-period window and READY after 33 counts (``failure_wake_boost.md``). The shorter
       count leaves READY early after a 1 ms VDD ramp (``failure_slow_ramp_ready.md``).
     - ``whole`` at every corner: VBG at 1.0 V against the window's end (project row
       ``wake_core_in_window``), and READY within 300 us with 20 us of margin (``wake_ready_time``,
       ``wake_ready_margin``). In CI VBG passed 1.0 V 51 to 105 us after PD fell, 19 us or more before the
       window closed, and READY rose at 284 us, 32 us (slow) or more after VTEMP had settled.
   * - R27
     - Slow, a 1 ms VDD ramp to 2.7 V with PD held high until 700 us: the power-up timer ran on the switched
       logic supply, which PD empties, so the short count was taken and READY rose 88 us before VTEMP had
       settled. With both supplies ramping together over 1 ms and PD low, 112 us before.
     - breaks function
     - The timer is gone. The sequencer counts CLK edges while PD is low and VDD_OK low, on DVDD so that PD
       resets it, and after four of them counts 72 periods instead of 33 (``sequencer.md``). That measure
       stays powered under PD and raises the power-down current at fast from 11.6 to 133 nA. PD falling
       after the detector has tripped while VDD still ramps still takes the short count; the datasheet
       excludes that sequence until R30 is repaired.
     - Project rows ``sequence_pd_in_ramp`` and ``sequence_together`` (slow), READY margin at least 20 us:
       224 and 200 us by ``signoff sim`` on the extracted core.
   * - R28
     - Fast, DVDD 1.08 V, a 1 ms VDD ramp to 3.6 V with PD low: the VDD detector trips about 1 V above
       DVDD, earliest at DVDD's low end, and READY rose 104 us before VTEMP had settled.
     - breaks function at an allowed crossing
     - As R27: the long count of 72 periods is sized from the earliest trip (2.08 V at DVDD 1.08 V, 578 us
       into a 1 ms ramp to 3.6 V) with VTEMP settling 120 us after the ramp ends and 20 us of margin.
     - Project row ``sequence_dvdd_low`` (fast), READY margin at least 20 us: 72 us by ``signoff sim`` on the
       extracted core.
   * - R29
     - Slow, PD falling 1.5 us earlier in the clock period: VDD_OK rises just before a CLK edge, the window
       closes 117.5 us after PD, the core passes VBG 1.0 V 20.1 us after it and READY comes 8.0 us after
       VTEMP has settled.
     - breaks two project rows
     - Open. ``whole`` now wakes at that phase at every corner (PD at 3.5 us). A window of 15 periods
       (``signoff sim signoff/thermo.toml whole --corner slow`` on a scratch netlist) kept the core inside
       it by 8.6 us but left READY 0.0 us after VTEMP at this phase and 16 us after it at the later one, and
       a longer count would put READY past 300 us, so the window stays 12 periods. The core has to arrive
       sooner at slow.
     - ``whole`` at every corner; ``wake_core_in_window`` and ``wake_ready_margin`` in ``signoff/pending``.
   * - R30
     - While VDD moves, VBG stands about 70 mV high and VTEMP about 0.54 V high (a 1 ms ramp), and 50 mV pp
       of 10 kHz ripple moves VTEMP by about +-13.5 C. The failure note gave headroom as the cause.
     - breaks function
     - Open. The cause is the Miller capacitor between an output that follows VDD and a Miller node held
       above VSS (``failure_supply_rejection.md``, which corrects ``failure_slow_ramp_ready.md``). Three
       attempts with the Miller node referred to VDD are recorded there: each loses the damping that the
       amplifier's core-derived bias gave the loop.
     - Project rows ``supply_ripple`` and ``line_step_recovery`` at every corner, in ``signoff/pending``.
   * - R31
     - ``trim_seeds.md``: after trim at -40 C the mean error is +0.97, +1.22 and +0.76 C at typ, slow and
       fast, so mean + 3 sigma reaches 3.14 and 3.49 C at typ and slow. The sigma budget gives sigma only.
     - temp_error over parts
     - Open, for the curvature correction.
     - ``make trim_seeds``; ``trim_seeds`` in ``signoff/pending``.
   * - R32
     - ``trim_seeds.md``: the largest steps run from 0.772 to 0.793 C against a window of 0.774 to 0.800 C,
       and the five span misses are the seeds of highest sensitivity.
     - trim_seeds missed for want of centring
     - Open, for the curvature correction, which moves the sensitivity.
     - ``make trim_seeds``.
   * - R33
     - README and DATASHEET mixed figures from two CI runs, one on the earlier core.
     - misleading figures
     - Both results tables are written by ``doc/results.py`` from one CI report, which they name.
     - ``make results`` after ``.ci/run``; ``tests/test_results.py``.
   * - R34
     - Datasheet: VTEMP driving a sampling capacitor, several LSB off for microseconds; 2 nA under PD at typ.
     - misleading datasheet
     - Buffer or long acquisition stated; 7.2 nA from ``pd``.
     - By hand at typ and fast, no bench; ``pd``, ``.ci/run`` of d83017f.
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

Changes since the review of the built macro
-------------------------------------------

These changes were made after the review of the built macro and have not had one of their own:

- The loop amplifier takes 2.7 uA of the core's current at typ, not 0.7 uA, and eight floor units more
  while the start-up detector injects, ended by a NOR of SUB_H and the detector's node.
- The filter's capacitors are 12 pF and 3.3 pF, for a memory of 0.34 in place of about 0.5.
- The sequencer's window is 12 periods and READY follows after 33 counts; the clock gate also stays shut
  while VDD_OK is low.
- Each start-up case is a bench of its own, and the 1 ms ramp runs under its own project row at slow and
  fast.
