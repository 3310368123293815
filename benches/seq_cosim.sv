`timescale 1ns/10ps

module seq_cosim (
    input  logic [0:2] inputs,
    output logic [0:2] outputs
);

    // power-on clear
    // The kit's cell models start unknown and the flag that chooses the long count has no reset but PD, so PD
    // is held high for the first nanosecond. A bench that never raises PD then takes the short count unless VDD
    // stays absent for the measure's N_LATE edges, the earlier READY and the harder case for its checks.
    logic power_on = 1'b1;

    initial #1 power_on = 1'b0;

    // ngspice hands the bracket lists over as one vector each, first name in bit 0
    seq sequencer (
        .CLK   (inputs[0]),
        .PD    (inputs[1] || power_on),
        .VDD_OK(inputs[2]),
        .CLK_G (outputs[0]),
        .SU_EN (outputs[1]),
        .READY (outputs[2])
    );

endmodule
