`timescale 1ns/1ps

module seqtb;
    parameter real SUPPLY = 3.3;
    parameter bit SUPPLY_RAMP = 1'b0;

    localparam realtime PERIOD = 8000.0;
    localparam realtime RAMP = 200000.0;
    localparam real TOLERANCE = 1.4e-3;

    real VDD = SUPPLY_RAMP ? 0.0 : SUPPLY;
    real TEMPERATURE = 27.0;
    logic CLK = 1'bx;
    logic PD = 1'bx;
    logic [4:0] T = 5'd16;
    real VBG;
    real VTEMP;
    logic READY;

    thermo_model dut (.*);

    // chopper clock, unknown at first like every register
    initial begin
        #(PERIOD / 8) CLK = 1'b0;
        forever #(PERIOD / 2) CLK = !CLK;
    end

    // reference model
    int n_su;
    int n_ready;
    int n_ready_late;
    int n_late;
    int count_length;
    int absent_edges;
    logic late;
    logic supply_ok;
    logic reset;
    bit reset_seen;
    int edges;
    int failures;
    int unknown_outputs;
    int wakes;
    realtime awake_since;
    realtime unsettled_at;

    assign supply_ok = VDD >= thermo_parameters::VDD_TRIP;
    assign reset = PD !== 1'b0 || supply_ok !== 1'b1;

    initial begin
        n_su = dut.sequencer.N_SU;
        n_ready = dut.sequencer.N_READY;
        n_ready_late = dut.sequencer.N_READY_LATE;
        n_late = dut.sequencer.N_LATE;
    end

    always @(reset)
        if (reset) begin
            edges = 0;
            count_length = n_ready;
        end else begin
            awake_since = $realtime;
            unsettled_at = $realtime;
        end

    // The flag starts unknown, is cleared by PD and is set by n_late rising edges of CLK in one stretch of PD low
    // and VDD below the trip.
    initial late = 1'bx;

    always @(PD or supply_ok) begin
        if (PD === 1'b1)
            late = 1'b0;
        else if (PD !== 1'b0)
            late = 1'bx;
        if (PD !== 1'b0 || supply_ok !== 1'b0)
            absent_edges = 0;
    end

    always @(posedge CLK)
        if (PD === 1'b0 && supply_ok === 1'b0) begin
            absent_edges++;
            if (absent_edges >= n_late)
                late = 1'b1;
        end

    always @(posedge dut.clock_gated) begin
        if (PD === 1'b1)
            fail("CLK_G rose while PD is high");
        if (!reset)
            edges++;
        // the second edge after the release reads the flag for the length of the count
        if (!reset && edges == 2) begin
            if (late === 1'bx)
                fail("the count's length was read while the flag is unknown");
            count_length = late === 1'b1 ? n_ready_late : n_ready;
        end
    end

    always @(posedge dut.sequencer.measure.measure_clock)
        if (PD !== 1'b0 || supply_ok !== 1'b0)
            fail($sformatf("the measure's clock rose with PD=%b and VDD at %.3f V", PD, VDD));

    function automatic void fail(string message);
        failures++;
        $display("FAIL %t: %s", $realtime, message);
    endfunction

    // outputs against the reference
    function automatic void check_outputs();
        logic expected_su;
        logic expected_ready;

        // The check starts once reset has been applied, since the registers start unknown
        reset_seen |= reset;
        if (!reset_seen)
            return;
        expected_su = PD === 1'b0 && edges <= n_su + 2;
        expected_ready = !reset && edges > 2 && edges >= count_length + 2;

        // Icarus 13 reports known concatenations as unknown in $isunknown
        if (^{dut.clock_gated, dut.start_window, READY} === 1'bx || VTEMP != VTEMP || VBG != VBG) begin
            unknown_outputs++;
            fail($sformatf("unknown output CLK_G=%b SU_EN=%b READY=%b VTEMP=%g VBG=%g",
                           dut.clock_gated, dut.start_window, READY, VTEMP, VBG));
        end
        if (dut.start_window !== expected_su)
            fail($sformatf("SU_EN=%b, expected %b after %0d edges of CLK_G", dut.start_window, expected_su, edges));
        if (READY !== expected_ready)
            fail($sformatf("READY=%b, expected %b after %0d edges of CLK_G", READY, expected_ready, edges));
        if (late !== 1'bx && dut.sequencer.late !== late)
            fail($sformatf("late=%b, expected %b after %0d edges without VDD", dut.sequencer.late, late,
                           absent_edges));
        if (reset && (VTEMP != 0.0 || VBG != 0.0))
            fail($sformatf("VTEMP=%g V and VBG=%g V while powered down or without VDD", VTEMP, VBG));
    endfunction

    always @(negedge CLK) begin
        #1;
        if (reset_seen && dut.clock_gated !== 1'b0)
            fail($sformatf("CLK_G=%b while CLK is low", dut.clock_gated));
        check_outputs();
        #(PERIOD / 4 + 999);
        check_outputs();
    end

    always @(posedge CLK) begin
        #1;
        if (reset_seen && dut.clock_gated !== (PD === 1'b0 && dut.vdd_ok === 1'b1))
            fail($sformatf("CLK_G=%b with PD=%b and VDD_OK=%b at a rising edge of CLK", dut.clock_gated, PD,
                           dut.vdd_ok));
        if (!reset && (VTEMP - dut.vtemp_target > TOLERANCE || dut.vtemp_target - VTEMP > TOLERANCE))
            unsettled_at = $realtime;
    end

    // READY only once the model's VTEMP has settled
    always @(posedge READY) begin
        wakes++;
        if (VTEMP - dut.vtemp_target > TOLERANCE || dut.vtemp_target - VTEMP > TOLERANCE)
            fail($sformatf("READY rose with VTEMP %.4f V, %.3f mV from its final value", VTEMP,
                           (VTEMP - dut.vtemp_target) * 1e3));
        $display("wake %0d: READY %.1f us after release, VTEMP settled %.1f us before it", wakes,
                 ($realtime - awake_since) / 1000.0, ($realtime - unsettled_at) / 1000.0);
    end

    // stimulus moves in the middle of the low phase
    task automatic periods(int count);
        repeat (count) @(negedge CLK);
        #(PERIOD / 4);
    endtask

    task automatic ramp_supply(real target);
        real start = VDD;
        for (int step = 1; step <= 100; step++)
            #(RAMP / 100) VDD = start + (target - start) * step / 100.0;
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        failures = 0;
        unknown_outputs = 0;
        wakes = 0;
        if (SUPPLY_RAMP) begin
            // VDD ramps with PD low, so only the detector clears the unknown registers
            #100 PD = 1'b0;
            periods(5);
            ramp_supply(SUPPLY);
            periods(n_ready_late + 10);
            if (wakes != 1)
                fail($sformatf("%0d wakes after the VDD ramp, expected 1", wakes));
        end else begin
            // power-down clears the unknown registers, then a full wake
            #100 PD = 1'b1;
            periods(4);
            PD = 1'b0;
            periods(n_ready + 10);

            // PD pulses inside the start-up window, during the count and after READY
            PD = 1'b1;
            periods(3);
            PD = 1'b0;
            periods(6);
            PD = 1'b1;
            periods(2);
            PD = 1'b0;
            periods(n_ready / 2);
            PD = 1'b1;
            periods(2);
            PD = 1'b0;
            periods(n_ready + 10);

            // VDD drops below the detector after READY for long enough to set the flag, then inside the start-up
            // window, where the flag keeps the count long
            VDD = 0.9 * thermo_parameters::VDD_TRIP;
            periods(n_late + 2);
            VDD = SUPPLY;
            periods(7);
            VDD = 0.9 * thermo_parameters::VDD_TRIP;
            periods(1);
            VDD = SUPPLY;
            periods(n_ready_late + 10);
            if (wakes != 3)
                fail($sformatf("%0d wakes, expected 3", wakes));
        end
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
