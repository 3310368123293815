`timescale 1ns/1ps

module seq_vdd_ramp;
    parameter int N_READY = 33;
    parameter int N_POWER_UP = 50;

    logic PD = 1'bx;
    logic VDD_OK = 1'bx;
    logic POWER_UP = 1'bx;
    logic CLK, CLK_G, SU_EN, READY;

    seq_harness #(.N_READY(N_READY), .N_POWER_UP(N_POWER_UP)) bench (.*);

    // PD is never asserted, so only VDD_OK clears the unknown registers, and the power-up timer has run out
    // long before VDD_OK rises
    initial begin
        #100;
        PD = 1'b0;
        VDD_OK = 1'b0;
        POWER_UP = 1'b0;
        bench.periods(10);
        POWER_UP = 1'b1;
        bench.periods(30);
        VDD_OK = 1'b1;
        bench.periods(N_POWER_UP + 20);
        bench.finish();
    end
endmodule
