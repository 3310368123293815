`timescale 1ns/1ps

module seq_vdd_ramp;
    parameter int N_READY = 33;

    logic PD = 1'bx;
    logic VDD_OK = 1'bx;
    logic CLK, CLK_G, SU_EN, READY;

    seq_harness #(.N_READY(N_READY)) bench (.*);

    // PD is never asserted, so only VDD_OK clears the unknown registers
    initial begin
        #100;
        PD = 1'b0;
        VDD_OK = 1'b0;
        bench.periods(40);
        VDD_OK = 1'b1;
        bench.periods(N_READY + 20);
        bench.finish();
    end
endmodule
