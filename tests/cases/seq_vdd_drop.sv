`timescale 1ns/1ps

module seq_vdd_drop;
    parameter int N_READY = 33;

    logic PD = 1'bx;
    logic VDD_OK = 1'bx;
    logic CLK, CLK_G, SU_EN, READY;

    seq_harness #(.N_READY(N_READY)) bench (.*);

    initial begin
        #100;
        PD = 1'b1;
        VDD_OK = 1'b1;
        bench.periods(3);
        PD = 1'b0;

        // drop after READY
        bench.periods(N_READY + 10);
        VDD_OK = 1'b0;
        bench.periods(4);
        VDD_OK = 1'b1;

        // drop inside the start-up window
        bench.periods(7);
        VDD_OK = 1'b0;
        bench.periods(1);
        VDD_OK = 1'b1;
        bench.periods(N_READY + 10);
        bench.finish();
    end
endmodule
