`timescale 1ns/1ps

module seq_wake;
    parameter int N_READY = 33;
    parameter int N_READY_LATE = 72;
    parameter int N_LATE = 4;

    logic PD = 1'bx;
    logic VDD_OK = 1'bx;
    logic CLK, CLK_G, SU_EN, READY;

    seq_harness #(.N_READY(N_READY), .N_READY_LATE(N_READY_LATE), .N_LATE(N_LATE)) bench (.*);

    // VDD_OK is low under PD and rises after the detector's delay, as from downshift
    initial begin
        #100;
        PD = 1'b1;
        VDD_OK = 1'b0;
        bench.periods(5);

        // wake with VDD_OK 5 us after PD, across one rising edge of CLK
        PD = 1'b0;
        #5000;
        VDD_OK = 1'b1;
        bench.periods(N_READY + 10);

        // power down and wake with VDD_OK one edge short of the flag
        PD = 1'b1;
        VDD_OK = 1'b0;
        bench.periods(5);
        PD = 1'b0;
        bench.periods(N_LATE - 1);
        VDD_OK = 1'b1;
        bench.periods(N_READY + 10);

        // power down and wake with VDD_OK held high
        PD = 1'b1;
        bench.periods(3);
        PD = 1'b0;
        bench.periods(N_READY + 10);
        bench.finish();
    end
endmodule
