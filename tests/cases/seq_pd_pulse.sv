`timescale 1ns/1ps

module seq_pd_pulse;
    parameter int N_READY = 33;
    parameter int N_READY_LATE = 72;
    parameter int N_LATE = 4;

    logic PD = 1'bx;
    logic VDD_OK = 1'bx;
    logic CLK, CLK_G, SU_EN, READY;

    seq_harness #(.N_READY(N_READY), .N_READY_LATE(N_READY_LATE), .N_LATE(N_LATE)) bench (.*);

    initial begin
        #100;
        PD = 1'b1;
        VDD_OK = 1'b0;
        bench.periods(3);

        // VDD arrives late, so the flag is set and the count is long
        PD = 1'b0;
        bench.periods(N_LATE + 2);
        VDD_OK = 1'b1;
        bench.periods(N_READY_LATE + 5);

        // short pulse inside one low phase after READY, which clears the flag
        PD = 1'b1;
        #500;
        PD = 1'b0;
        bench.periods(N_READY + 5);

        // pulse inside the start-up window
        PD = 1'b1;
        bench.periods(3);
        PD = 1'b0;
        bench.periods(6);
        PD = 1'b1;
        bench.periods(2);
        PD = 1'b0;

        // pulse after start-up, before READY
        bench.periods(N_READY / 2);
        PD = 1'b1;
        bench.periods(3);
        PD = 1'b0;
        bench.periods(N_READY + 10);
        bench.finish();
    end
endmodule
