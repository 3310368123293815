`timescale 1ns/1ps

module seq_vdd_drop;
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

        // drop after READY, once the power-up timer has run out
        bench.periods(12);
        POWER_UP = 1'b1;
        bench.periods(N_READY);
        VDD_OK = 1'b0;
        bench.periods(4);
        VDD_OK = 1'b1;

        // drop inside the start-up window
        bench.periods(7);
        VDD_OK = 1'b0;
        bench.periods(1);
        VDD_OK = 1'b1;
        bench.periods(N_POWER_UP + 10);
        bench.finish();
    end
endmodule
