`timescale 1ns/1ps

module seq_vdd_ramp;
    parameter int N_READY = 33;
    parameter int N_READY_LATE = 72;
    parameter int N_LATE = 4;

    logic PD = 1'bx;
    logic VDD_OK = 1'bx;
    logic CLK, CLK_G, SU_EN, READY;

    seq_harness #(.N_READY(N_READY), .N_READY_LATE(N_READY_LATE), .N_LATE(N_LATE)) bench (.*);

    // PD is never asserted, so only VDD_OK clears the count's registers and the measure fills from its unknown
    // power-on state long before VDD_OK rises
    initial begin
        #100;
        PD = 1'b0;
        VDD_OK = 1'b0;
        bench.periods(40);
        VDD_OK = 1'b1;
        bench.periods(N_READY_LATE + 20);
        bench.finish();
    end
endmodule
