module seq #(
    parameter int N_SU = 12,
    parameter int N_READY = 33,
    parameter int N_POWER_UP = 50
) (
    input  logic CLK,
    input  logic PD,
    input  logic VDD_OK,
    input  logic POWER_UP,
    output logic CLK_G,
    output logic SU_EN,
    output logic READY
);

    localparam int WIDTH = $clog2(N_POWER_UP);

    if (N_READY <= N_SU + 1) begin : count_too_short
        $error("N_READY must exceed N_SU + 1");
    end

    if (N_POWER_UP < N_READY) begin : power_up_too_short
        $error("N_POWER_UP must be at least N_READY");
    end

    logic clock_enable;
    logic reset_n;
    logic sync_first;
    logic sync_second;
    logic long_count;
    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] last_count;
    logic start_window;

    // pin clock gate
    // The gate is the only cell on CLK and stays shut while PD is high or VDD is absent, so no flop and no
    // chopper switch sees an edge then.
    assign clock_enable = !PD && VDD_OK;

    (* keep *)
    sg13g2_lgcp_1 clock_gate (
        .GCLK(CLK_G),
        .CLK (CLK),
        .GATE(clock_enable)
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
    // POWER_UP comes from a slow timer on the logic supply, so it is read at both edges that hold the count in
    // reset and the second reading decides.
    always_ff @(posedge CLK_G or negedge reset_n)
        if (!reset_n)
            long_count <= 1'b0;
        else if (!sync_second)
            long_count <= POWER_UP;

    assign last_count = long_count ? WIDTH'(N_POWER_UP - 1) : WIDTH'(N_READY - 1);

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
