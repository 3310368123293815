`timescale 1ns/1ps

module seq_power_up;
    parameter int N_READY = 33;
    parameter int N_POWER_UP = 50;

    logic PD = 1'bx;
    logic VDD_OK = 1'bx;
    logic POWER_UP = 1'bx;
    logic CLK, CLK_G, SU_EN, READY;

    seq_harness #(.N_READY(N_READY), .N_POWER_UP(N_POWER_UP)) bench (.*);

    // POWER_UP moves next to the two edges that read it
    initial begin
        #100;
        PD = 1'b0;
        VDD_OK = 1'b0;
        POWER_UP = 1'b0;
        bench.periods(3);

        // rises between the first and the second edge, so the count is long
        VDD_OK = 1'b1;
        bench.periods(1);
        POWER_UP = 1'b1;
        bench.periods(N_POWER_UP + 10);

        // unknown before the first edge and low at the second, so the count is short
        PD = 1'b1;
        POWER_UP = 1'b0;
        bench.periods(3);
        PD = 1'b0;
        POWER_UP = 1'bx;
        bench.periods(1);
        POWER_UP = 1'b0;
        bench.periods(1);
        POWER_UP = 1'b1;
        bench.periods(N_READY + 10);
        bench.finish();
    end
endmodule
