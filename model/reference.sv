`timescale 1ns / 1ps

module reference (
    input  logic       step,
    input  real        start_deg,
    input  logic [4:0] code,
    input  logic       half,
    input  logic       sel,
    input  logic       pol,
    output real        theta_deg,
    output real        drive
);

    import foglid_params::*;

    // drive phase of a logic state: shifter, splitter output and limiter, polarity
    function automatic real psi(input int code_value, input bit half_value, input bit sel_value,
                                input bit pol_value);
        return tps_deg[code_value][half_value]
             + (sel_value ? limiter_q_deg - split_lead_deg : limiter_i_deg)
             + (pol_value ? 180.0 : 0.0);
    endfunction

    // integral of sign(cos x), a triangle wave
    function automatic real square_integral(input real x);
        real wrapped;
        wrapped = x - 2.0 * PI * $floor(x / (2.0 * PI) + 0.5);
        if (wrapped > PI / 2.0)  return PI - wrapped;
        if (wrapped < -PI / 2.0) return -PI - wrapped;
        return wrapped;
    endfunction

    real absolute, start_phase, end_phase;

    // The drive is the mean of s(t) over the step, so that an edge between two
    // steps keeps its exact time and the lock is not quantised to the step.
    always @(posedge step) begin
        if (^{code, half, sel, pol} === 1'bx) begin
            // no drive before the first reset
            theta_deg <= 0.0;
            drive     <= 0.0;
        end else begin
            // drive behind the shifter's reference sine, whose phase the tone's is set against
            absolute    = ref_drive_deg + psi(code, half, sel, pol) - psi(1, 1'b0, 1'b0, 1'b0);
            start_phase = 2.0 * PI * freq_hz * $realtime * 1e-9 - PI / 2.0 - absolute * PI / 180.0;
            end_phase   = start_phase + 2.0 * PI * freq_hz * STEP_S;
            theta_deg <= wrap_deg(absolute - ref_drive_deg + start_deg);
            drive     <= (square_integral(end_phase) - square_integral(start_phase))
                       / (end_phase - start_phase);
        end
    end

endmodule
