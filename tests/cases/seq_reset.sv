`timescale 1ns/1ps

module seq_reset;
    parameter int N_READY = 33;
    parameter int N_POWER_UP = 50;

    logic PD = 1'bx;
    logic VDD_OK = 1'bx;
    logic POWER_UP = 1'bx;
    logic CLK, CLK_G, SU_EN, READY;

    seq_harness #(.N_READY(N_READY), .N_POWER_UP(N_POWER_UP)) bench (.*);

    // every register and the gate latch start unknown
    initial begin
        #100;
        PD = 1'b1;
        VDD_OK = 1'b1;
        POWER_UP = 1'b0;
        bench.periods(4);

        // reset from VDD_OK alone
        VDD_OK = 1'b0;
        bench.periods(2);
        PD = 1'b0;
        bench.periods(3);
        VDD_OK = 1'b1;
        bench.periods(N_READY + 10);
        bench.finish();
    end
endmodule
