`timescale 1ns/1ps

module seq_harness #(
    parameter int N_SU = 12,
    parameter int N_READY = 33,
    parameter int N_READY_LATE = 72,
    parameter int N_LATE = 4
) (
    input  logic PD,
    input  logic VDD_OK,
    output logic CLK,
    output logic CLK_G,
    output logic SU_EN,
    output logic READY
);

    localparam realtime PERIOD = 8000.0;
    localparam realtime START = 100.0;

    // sequencer
`ifdef GATE_LEVEL
    seq dut (.*);
`else
    seq #(.N_SU(N_SU), .N_READY(N_READY), .N_READY_LATE(N_READY_LATE), .N_LATE(N_LATE)) dut (.*);
`endif

    // chopper clock, unknown until START
    initial begin
        CLK = 1'bx;
        #START CLK = 1'b0;
        forever #(PERIOD / 2) CLK = !CLK;
    end

    // reference model
    logic reset;
    int edges;
    int clocks;
    int absent_edges;
    logic late;
    int count_length;
    int failures;
    int unknown_outputs;
    int su_changes;
    int ready_changes;
    logic last_su;
    logic last_ready;
    bit checking;

    assign reset = PD !== 1'b0 || VDD_OK !== 1'b1;

    always @(reset)
        if (reset) begin
            edges = 0;
            clocks = 0;
            count_length = N_READY;
        end

    // The flag starts unknown, is cleared by PD and is set by N_LATE rising edges of CLK in one stretch of PD low
    // and VDD_OK low.
    initial late = 1'bx;

    always @(PD or VDD_OK) begin
        if (PD === 1'b1)
            late = 1'b0;
        else if (PD !== 1'b0)
            late = 1'bx;
        if (PD !== 1'b0 || VDD_OK !== 1'b0)
            absent_edges = 0;
    end

    always @(posedge CLK)
        if (PD === 1'b0 && VDD_OK === 1'b0) begin
            absent_edges++;
            if (absent_edges >= N_LATE)
                late = 1'b1;
        end

    // The second edge after the release reads the flag for the length of the count.
    always @(posedge CLK_G) begin
        if (PD === 1'b1)
            fail("CLK_G rose while PD is high");
        if (!reset)
            edges++;
        if (!reset && edges == 2) begin
            if (late === 1'bx)
                fail("the count's length was read while the flag is unknown");
            count_length = late === 1'b1 ? N_READY_LATE : N_READY;
        end
    end

    always @(posedge dut.measure.measure_clock)
        if (PD !== 1'b0 || VDD_OK !== 1'b0)
            fail($sformatf("the measure's clock rose with PD=%b and VDD_OK=%b", PD, VDD_OK));

    always @(posedge CLK)
        if (!reset)
            clocks++;

    always @(SU_EN) su_changes++;
    always @(READY) ready_changes++;

    // report events
    always @(posedge SU_EN) if (checking) $display("%t: SU_EN rises at clock %0d after release", $time, clocks);
    always @(negedge SU_EN) if (checking && !reset) $display("%t: SU_EN falls at clock %0d after release", $time, clocks);
    always @(posedge READY) if (checking) $display("%t: READY rises at clock %0d after release", $time, clocks);
    always @(posedge late) if (checking) $display("%t: late set after %0d edges without VDD", $time, absent_edges);

    function automatic void fail(string message);
        failures++;
        $display("FAIL %t: %s", $realtime, message);
    endfunction

    // outputs against the model
    // Stimulus moves only in the middle of the low phase, so each check window holds at most one
    // legitimate change of an output and a second change is a glitch.
    function automatic void check_outputs();
        logic expected_su;
        logic expected_ready;

        expected_su = PD === 1'b0 && edges <= N_SU + 2;
        expected_ready = !reset && edges > 2 && edges >= count_length + 2;

        // Icarus 13 reports known concatenations as unknown in $isunknown
        if (^{CLK_G, SU_EN, READY} === 1'bx) begin
            unknown_outputs++;
            fail($sformatf("unknown output CLK_G=%b SU_EN=%b READY=%b", CLK_G, SU_EN, READY));
        end
        if (SU_EN !== expected_su)
            fail($sformatf("SU_EN=%b, expected %b after %0d edges of CLK_G", SU_EN, expected_su, edges));
        if (READY !== expected_ready)
            fail($sformatf("READY=%b, expected %b after %0d edges of CLK_G", READY, expected_ready, edges));
        if (late !== 1'bx && dut.late !== late)
            fail($sformatf("late=%b, expected %b after %0d edges without VDD", dut.late, late, absent_edges));
        if (su_changes > 1 || (su_changes == 1 && SU_EN === last_su))
            fail($sformatf("SU_EN glitched (%0d changes in half a period)", su_changes));
        if (ready_changes > 1 || (ready_changes == 1 && READY === last_ready))
            fail($sformatf("READY glitched (%0d changes in half a period)", ready_changes));

        last_su = SU_EN;
        last_ready = READY;
        su_changes = 0;
        ready_changes = 0;
    endfunction

    always @(negedge CLK)
        if (checking) begin
            #1;
            if (CLK_G !== 1'b0)
                fail($sformatf("CLK_G=%b while CLK is low", CLK_G));
            if (dut.measure.measure_clock !== 1'b0)
                fail($sformatf("the measure's clock is %b while CLK is low", dut.measure.measure_clock));
            check_outputs();
            #(PERIOD / 4 + 999);
            check_outputs();
        end

    always @(posedge CLK)
        if (checking) begin
            #1;
            if (CLK_G !== (PD === 1'b0 && VDD_OK === 1'b1))
                fail($sformatf("CLK_G=%b with PD=%b and VDD_OK=%b at a rising edge of CLK", CLK_G, PD, VDD_OK));
            if (dut.measure.measure_clock !== (PD === 1'b0 && VDD_OK === 1'b0))
                fail($sformatf("the measure's clock is %b with PD=%b and VDD_OK=%b at a rising edge of CLK",
                               dut.measure.measure_clock, PD, VDD_OK));
        end

    initial begin
        $timeformat(-9, 0, " ns", 0);
        failures = 0;
        unknown_outputs = 0;
        checking = 0;
        #(START + 1);
        last_su = SU_EN;
        last_ready = READY;
        su_changes = 0;
        ready_changes = 0;
        checking = 1;
    end

    // stimulus timing
    task automatic periods(int count);
        repeat (count) @(negedge CLK);
        #(PERIOD / 4);
    endtask

    task automatic finish();
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    endtask

endmodule
