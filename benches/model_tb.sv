`timescale 1ns/1ps

module model_tb;
    parameter real SUPPLY = 3.3;
    parameter bit RECORDS = 1'b0;

    localparam realtime PERIOD = 8000.0;
    localparam int SETTLE_PERIODS = int'($ceil(40.0 * thermo_parameters::SETTLING_TIME_NS / PERIOD)) + 1;
    localparam int WAKE_LIMIT = 400;

    real VDD = SUPPLY;
    real TEMPERATURE = 27.0;
    logic CLK = 1'b0;
    logic PD = 1'bx;
    logic [4:0] T = 5'd16;
    real VBG;
    real VTEMP;
    logic READY;

    real temperatures [5] = '{-40.0, 0.0, 27.0, 55.0, 85.0};

    thermo_model dut (.*);

    always #(PERIOD / 2) CLK = !CLK;

    task automatic settle();
        repeat (SETTLE_PERIODS) @(posedge CLK);
        #(PERIOD / 4);
    endtask

    task automatic record(real temperature);
        TEMPERATURE = temperature;
        for (int code = 0; code < 32; code++) begin
            T = code[4:0];
            settle();
            $display("record %.1f %0d %.9f", TEMPERATURE, code, VTEMP);
        end
    endtask

    initial begin
        // The registers start unknown and clear on the edge of PD, as in the macro's first power-down.
        #(PERIOD / 8) PD = 1'b1;

        // wake at code 16
        repeat (3) @(posedge CLK);
        #(PERIOD / 4) PD = 1'b0;
        fork
            wait (READY === 1'b1);
            repeat (WAKE_LIMIT) @(posedge CLK);
        join_any
        disable fork;
        if (READY !== 1'b1) begin
            $display("model_tb: READY did not rise within %0d periods", WAKE_LIMIT);
            $finish;
        end

        // every code at -40 to 85 C and at 27 C
        if (RECORDS) begin
            for (int step = 0; step <= 25; step++)
                record(-40.0 + 5.0 * step);
            record(27.0);
            $finish;
        end

        // trim sweep at 27 C
        for (int code = 0; code < 32; code++) begin
            T = code[4:0];
            settle();
            $display("code %0d vtemp %.9f", code, VTEMP);
        end

        // temperature curve at code 16
        T = 5'd16;
        foreach (temperatures[i]) begin
            TEMPERATURE = temperatures[i];
            settle();
            $display("temperature %.1f vtemp %.9f vbg %.9f", TEMPERATURE, VTEMP, VBG);
        end

        // power-down
        PD = 1'b1;
        #(PERIOD / 4);
        $display("powered_down vtemp %.9f vbg %.9f ready %b", VTEMP, VBG, READY);
        $finish;
    end

endmodule
