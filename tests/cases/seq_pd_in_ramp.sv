`timescale 1ns/1ps

module seq_pd_in_ramp;
    parameter int N_READY = 33;
    parameter int N_READY_LATE = 72;
    parameter int N_LATE = 4;

    logic PD = 1'bx;
    logic VDD_OK = 1'bx;
    logic CLK, CLK_G, SU_EN, READY;

    seq_harness #(.N_READY(N_READY), .N_READY_LATE(N_READY_LATE), .N_LATE(N_LATE)) bench (.*);

    // PD falls while VDD is still ramping, before the detector trips
    initial begin
        #100;
        PD = 1'b1;
        VDD_OK = 1'b0;
        bench.periods(5);

        // exactly N_LATE edges before VDD_OK, so the count is long
        PD = 1'b0;
        bench.periods(N_LATE);
        VDD_OK = 1'b1;
        bench.periods(N_READY_LATE + 10);

        // VDD drops under PD and PD falls well before it returns
        PD = 1'b1;
        VDD_OK = 1'b0;
        bench.periods(3);
        PD = 1'b0;
        bench.periods(N_LATE + 8);
        VDD_OK = 1'b1;
        bench.periods(N_READY_LATE + 10);
        bench.finish();
    end
endmodule
