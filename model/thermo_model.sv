`timescale 1ns/1ps

module thermo_model
    import thermo_parameters::*;
(
    input  real        VDD,
    input  real        TEMPERATURE,
    input  logic       CLK,
    input  logic       PD,
    input  logic [4:0] T,
    output real        VBG,
    output real        VTEMP,
    output logic       READY
);

    logic vdd_ok;
    logic awake;
    logic was_awake;
    logic clock_gated;
    logic start_window;
    real  celsius;
    real  vbe_target;
    real  vbg_target;
    real  vref_target;
    real  vtemp_target;
    real  vbg_state;
    real  vtemp_state;
    real  decay;
    realtime last_update;

    // supply detector and sequencer
    assign vdd_ok = VDD >= VDD_TRIP;
    assign awake = !PD && vdd_ok;

    seq sequencer (
        .CLK   (CLK),
        .PD    (PD),
        .VDD_OK(vdd_ok),
        .CLK_G (clock_gated),
        .SU_EN (start_window),
        .READY (READY)
    );

    // core at the running loop's operating point
    assign celsius = TEMPERATURE - 27.0;
    assign vbe_target = VBE_27 + VBE_SLOPE * celsius + VBE_CURVATURE * celsius * celsius;
    assign vbg_target = VBG_27 + VBG_SLOPE * celsius + VBG_CURVATURE * celsius * celsius;

    // trim string and VTEMP stage
    assign vref_target = vbg_target * tap_ratio(T);
    assign vtemp_target = clip((1.0 + GAIN) * (vref_target + STAGE_OFFSET) - GAIN * vbe_target, 0.0, VDD - HEADROOM);

    function automatic real clip(input real value, input real low, input real high);
        return value < low ? low : value > high ? high : value;
    endfunction

    // first-order settling
    // The state moves at each CLK edge by the exact exponential over the time since the last one, and the
    // edge that wakes the macro only starts the clock of the settling.
    always @(posedge CLK or awake) begin
        if (awake !== 1'b1) begin
            vbg_state = 0.0;
            vtemp_state = 0.0;
        end else if (was_awake) begin
            decay = $exp(($realtime - last_update) / -SETTLING_TIME_NS);
            vbg_state = vbg_target + (vbg_state - vbg_target) * decay;
            vtemp_state = vtemp_target + (vtemp_state - vtemp_target) * decay;
        end
        was_awake = awake === 1'b1;
        last_update = $realtime;
    end

    // outputs clamped in power-down
    assign VBG = awake === 1'b1 ? vbg_state : 0.0;
    assign VTEMP = awake === 1'b1 ? vtemp_state : 0.0;

endmodule
