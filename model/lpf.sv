`timescale 1ns / 1ps

module lpf (
    input  logic step,
    input  real  m,
    output real  vf
);

    import foglid_params::*;

    real target;

    initial vf = 0.0;

    // exact step of the single pole for an input held over the step
    always @(posedge step) begin
        target = lpf_gain * m + lpf_offset_v;
        vf <= target + (vf - target) * $exp(-2.0 * PI * lpf_pole_hz * STEP_S);
    end

endmodule
