`timescale 1ns/1ps

module seq_vdd_drop;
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
        PD = 1'b0;
        #5000;
        VDD_OK = 1'b1;

        // drop after READY, one edge short of the flag, so the count stays short
        bench.periods(N_READY + 5);
        VDD_OK = 1'b0;
        bench.periods(N_LATE - 1);
        VDD_OK = 1'b1;

        // drop inside the start-up window
        bench.periods(7);
        VDD_OK = 1'b0;
        bench.periods(1);
        VDD_OK = 1'b1;

        // drop after READY long enough to set the flag, so the count is long
        bench.periods(N_READY + 5);
        VDD_OK = 1'b0;
        bench.periods(N_LATE + 1);
        VDD_OK = 1'b1;

        // a short drop after READY keeps the flag, so the count is long again
        bench.periods(N_READY_LATE + 5);
        VDD_OK = 1'b0;
        bench.periods(1);
        VDD_OK = 1'b1;
        bench.periods(N_READY_LATE + 10);
        bench.finish();
    end
endmodule
