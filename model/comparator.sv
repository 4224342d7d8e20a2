`timescale 1ns / 1ps

module comparator (
    input  logic step,
    input  real  vf,
    output real  vc,
    output logic cmp
);

    import foglid_params::*;

    real filtered;

    initial begin
        vc  = 0.0;
        cmp = 1'b0;
    end

    always @(posedge step) begin
        // prefilter
        filtered = vf + (vc - vf) * $exp(-2.0 * PI * cmp_pole_hz * STEP_S);
        vc <= filtered;

        // hysteresis
        if (filtered > cmp_offset_v + cmp_hysteresis_v / 2.0)      cmp <= 1'b1;
        else if (filtered < cmp_offset_v - cmp_hysteresis_v / 2.0) cmp <= 1'b0;
    end

endmodule
