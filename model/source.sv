`timescale 1ns / 1ps

module source (
    input  logic step,
    input  real  tone_v,
    input  real  tone_deg,
    input  real  tone_start_s,
    input  real  interferer_hz,
    input  real  interferer_v,
    output real  vin
);

    import foglid_params::*;

    real time_s;

    // value at the middle of the step that starts at this edge
    always @(posedge step) begin
        time_s = $realtime * 1e-9 + STEP_S / 2.0;
        if (time_s < tone_start_s)
            vin <= 0.0;
        else
            vin <= tone_v * $sin(2.0 * PI * freq_hz * time_s + tone_deg * PI / 180.0)
                 + interferer_v * $sin(2.0 * PI * interferer_hz * time_s);
    end

endmodule
