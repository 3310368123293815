`timescale 1ns/1ps

module seq_wake;
    parameter int N_READY = 33;

    logic PD = 1'bx;
    logic VDD_OK = 1'bx;
    logic CLK, CLK_G, SU_EN, READY;

    seq_harness #(.N_READY(N_READY)) bench (.*);

    initial begin
        #100;
        PD = 1'b1;
        VDD_OK = 1'b1;
        bench.periods(5);

        // wake and stay awake
        PD = 1'b0;
        bench.periods(N_READY + 20);

        // power down and wake again
        PD = 1'b1;
        bench.periods(5);
        PD = 1'b0;
        bench.periods(N_READY + 10);
        bench.finish();
    end
endmodule
