`timescale 1ns/10ps

module seq_cosim (
    input  logic [0:3] inputs,
    output logic [0:2] outputs
);

    // ngspice hands the bracket lists over as one vector each, first name in bit 0
    seq sequencer (
        .CLK     (inputs[0]),
        .PD      (inputs[1]),
        .VDD_OK  (inputs[2]),
        .POWER_UP(inputs[3]),
        .CLK_G   (outputs[0]),
        .SU_EN   (outputs[1]),
        .READY   (outputs[2])
    );

endmodule
