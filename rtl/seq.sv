(* keep_hierarchy *)
module seq_measure #(
    parameter int N_LATE = 4
) (
    input  logic CLK,
    input  logic PD,
    input  logic VDD_OK,
    output logic late
);

    logic measure_enable;
    logic measure_clock;
    logic [N_LATE-2:0] stages;

    // measure clock gate
    // It opens only while PD is low and VDD is absent, so it never runs together with the pin gate and no
    // flop sees an edge in power-down.
    assign measure_enable = !PD && !VDD_OK;

    (* keep *)
    sg13g2_lgcp_1 measure_gate (
        .GCLK(measure_clock),
        .CLK (CLK),
        .GATE(measure_enable)
    );

    // time without VDD
    // The stages count in unary, shifting in a one at each edge, so they reach a known state from any
    // power-on state after N_LATE - 1 edges even if PD never rose. They are cleared while VDD_OK is high, so
    // each stretch of VDD_OK low counts from zero.
    always_ff @(posedge measure_clock or negedge measure_enable)
        if (!measure_enable)
            stages <= '0;
        else
            stages <= (stages << 1) | 1'b1;

    always_ff @(posedge measure_clock or posedge PD)
        if (PD)
            late <= 1'b0;
        else if (stages[N_LATE-2])
            late <= 1'b1;

endmodule

module seq #(
    parameter int N_SU = 12,
    parameter int N_READY = 33,
    parameter int N_READY_LATE = 72,
    parameter int N_LATE = 4
) (
    input  logic CLK,
    input  logic PD,
    input  logic VDD_OK,
    output logic CLK_G,
    output logic SU_EN,
    output logic READY
);

    localparam int WIDTH = $clog2(N_READY_LATE);

    if (N_READY <= N_SU + 1) begin : count_too_short
        $error("N_READY must exceed N_SU + 1");
    end

    if (N_READY_LATE < N_READY) begin : late_count_too_short
        $error("N_READY_LATE must be at least N_READY");
    end

    if (N_LATE < 2) begin : measure_too_short
        $error("N_LATE must be at least 2");
    end

    logic clock_enable;
    logic late;
    logic reset_n;
    logic sync_first;
    logic sync_second;
    logic long_count;
    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] last_count;
    logic start_window;

    // pin clock gate
    // The gate is the only cell on CLK besides the measure and stays shut while PD is high or VDD is absent,
    // so no flop of the count and no chopper switch sees an edge then.
    assign clock_enable = !PD && VDD_OK;

    (* keep *)
    sg13g2_lgcp_1 clock_gate (
        .GCLK(CLK_G),
        .CLK (CLK),
        .GATE(clock_enable)
    );

    // time without VDD
    // The measure sits on the unswitched DVDD, since this part loses its supply under PD and powers up in an
    // unknown state, and PD must clear the flag.
    seq_measure #(.N_LATE(N_LATE)) measure (
        .CLK   (CLK),
        .PD    (PD),
        .VDD_OK(VDD_OK),
        .late  (late)
    );

    // reset synchroniser
    assign reset_n = !PD && VDD_OK;

    always_ff @(posedge CLK_G or negedge reset_n)
        if (!reset_n) begin
            sync_first  <= 1'b0;
            sync_second <= 1'b0;
        end else begin
            sync_first  <= 1'b1;
            sync_second <= sync_first;
        end

    // length of the count
    // The flag is read at both edges that hold the count in reset and the second reading decides. It only
    // moves while VDD_OK is low or PD is high, which hold this part in reset, so the reading is stable.
    always_ff @(posedge CLK_G or negedge reset_n)
        if (!reset_n)
            long_count <= 1'b0;
        else if (!sync_second)
            long_count <= late;

    assign last_count = long_count ? WIDTH'(N_READY_LATE - 1) : WIDTH'(N_READY - 1);

    // period count and registered outputs
    // The count stops once READY is set, so the window and READY hold until the next reset.
    always_ff @(posedge CLK_G or negedge sync_second)
        if (!sync_second) begin
            count <= '0;
            start_window <= 1'b1;
            READY <= 1'b0;
        end else if (!READY) begin
            count <= count + 1'b1;
            start_window <= count < WIDTH'(N_SU);
            READY <= count == last_count;
        end

    // start-up window
    // The window is open through reset, so the filter is bypassed from the moment PD falls.
    assign SU_EN = start_window && !PD;

endmodule
