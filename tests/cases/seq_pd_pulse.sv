`timescale 1ns/1ps

module seq_pd_pulse;
    parameter int N_READY = 33;
    parameter int N_POWER_UP = 50;

    logic PD = 1'bx;
    logic VDD_OK = 1'bx;
    logic POWER_UP = 1'bx;
    logic CLK, CLK_G, SU_EN, READY;

    seq_harness #(.N_READY(N_READY), .N_POWER_UP(N_POWER_UP)) bench (.*);

    initial begin
        #100;
        PD = 1'b1;
        VDD_OK = 1'b1;
        POWER_UP = 1'b0;
        bench.periods(3);
        PD = 1'b0;

        // pulse inside the start-up window
        bench.periods(6);
        PD = 1'b1;
        bench.periods(2);
        PD = 1'b0;

        // pulse after start-up, before READY
        bench.periods(N_READY / 2);
        PD = 1'b1;
        bench.periods(3);
        PD = 1'b0;

        // short pulse inside one low phase, after READY
        bench.periods(N_READY + 5);
        PD = 1'b1;
        #500;
        PD = 1'b0;
        bench.periods(N_READY + 10);
        bench.finish();
    end
endmodule
