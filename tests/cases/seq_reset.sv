`timescale 1ns/1ps

module seq_reset;
    parameter int N_READY = 33;
    parameter int N_READY_LATE = 72;
    parameter int N_LATE = 4;

    logic PD = 1'bx;
    logic VDD_OK = 1'bx;
    logic CLK, CLK_G, SU_EN, READY;

    seq_harness #(.N_READY(N_READY), .N_READY_LATE(N_READY_LATE), .N_LATE(N_LATE)) bench (.*);

    // every register and both gate latches start unknown
    initial begin
        #100;
        PD = 1'b1;
        VDD_OK = 1'b1;
        bench.periods(4);

        // reset from VDD_OK alone, one edge short of setting the flag
        VDD_OK = 1'b0;
        bench.periods(2);
        PD = 1'b0;
        bench.periods(N_LATE - 1);
        VDD_OK = 1'b1;
        bench.periods(N_READY + 10);
        bench.finish();
    end
endmodule
