`timescale 1ns / 1ps

module ampmod (
    input  logic step,
    input  real  vin,
    input  real  drive,
    output real  m
);

    import foglid_params::*;

    localparam int DEPTH = 64;

    real history [0:DEPTH-1];
    real delay_steps, fraction, lagged, amplified;
    int  whole;

    initial foreach (history[index]) history[index] = 0.0;

    // input delayed by the lag, interpolated between steps
    always @(posedge step) begin
        for (int index = DEPTH - 1; index > 0; index--) history[index] = history[index - 1];
        history[0] = vin;

        delay_steps = mod_lag_deg / (360.0 * freq_hz) / STEP_S;
        if (delay_steps < 0.0 || delay_steps > DEPTH - 2)
            $fatal(1, "ampmod: mod_lag_deg %g out of the delay line", mod_lag_deg);
        whole    = int'($floor(delay_steps));
        fraction = delay_steps - whole;
        lagged   = history[whole] * (1.0 - fraction) + history[whole + 1] * fraction;

        amplified = mod_efficiency * mod_gain * lagged;
        if (amplified > mod_swing_v)  amplified = mod_swing_v;
        if (amplified < -mod_swing_v) amplified = -mod_swing_v;
        m <= amplified * drive + mod_offset_v;
    end

endmodule
