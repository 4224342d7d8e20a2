`timescale 1ns / 1ps

module foglid (
    input  logic       step,
    input  logic       clk,
    input  logic       rst_n,
    input  real        vin,
    input  real        start_deg,
    output real        vf,
    output logic       cmp,
    output real        theta_deg,
    output logic [4:0] code,
    output logic       half,
    output logic       sel,
    output logic       pol,
    output logic       locked
);

    real drive, m, vc;
    logic [3:1] segment_on, code2_on, code1_on, code0_on, half_on;

    // Every block updates on the step edge from the values its inputs held
    // over the step before, so each adds one step of latency. Tone and drive
    // meet in ampmod from the same step, which keeps their phase exact.
    reference reference (.step(step), .start_deg(start_deg), .code(code), .half(half), .sel(sel),
                         .pol(pol), .theta_deg(theta_deg), .drive(drive));
    ampmod ampmod (.step(step), .vin(vin), .drive(drive), .m(m));
    lpf lpf (.step(step), .m(m), .vf(vf));
    comparator comparator (.step(step), .vf(vf), .vc(vc), .cmp(cmp));

    align align (.clk(clk), .rst_n(rst_n), .cmp(cmp), .code(code), .half(half), .sel(sel),
                 .pol(pol), .locked(locked), .segment_on(segment_on), .code2_on(code2_on),
                 .code1_on(code1_on), .code0_on(code0_on), .half_on(half_on));

endmodule
