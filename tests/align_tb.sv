`timescale 1ns / 1ps

module align_tb;

    localparam real PERIOD_NS = 2.5e6;
    localparam real SETTLE_NS = 1.0e6;
    localparam real STEP_DEG  = 3.5;
    localparam real LIMIT_DEG = 2.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       cmp = 1'b0;
    logic [4:0] code;
    logic       half, sel, pol, locked;
    logic [3:1] segment_on, code2_on, code1_on, code0_on, half_on;

    real start_deg;
    integer failures = 0;
    integer cases = 0;
    integer piece_errors = 0;
    integer piece_checks = 0;

    align dut (.clk(clk), .rst_n(rst_n), .cmp(cmp), .code(code), .half(half),
               .sel(sel), .pol(pol), .locked(locked), .segment_on(segment_on),
               .code2_on(code2_on), .code1_on(code1_on), .code0_on(code0_on),
               .half_on(half_on));

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // drive lag against the tone for the applied state; Q leads I by 90 deg
    function automatic real lag_deg(input logic [4:0] c, input logic h, input logic s, input logic p);
        real lag;
        lag = start_deg + c * STEP_DEG + h * STEP_DEG / 2.0;
        if (s) lag = lag - 90.0;
        if (p) lag = lag + 180.0;
        return lag;
    endfunction

    function automatic real wrap(input real degrees);
        real wrapped;
        wrapped = degrees;
        while (wrapped > 180.0) wrapped = wrapped - 360.0;
        while (wrapped <= -180.0) wrapped = wrapped + 360.0;
        return wrapped;
    endfunction

    // filter and comparator: the output of the state held SETTLE_NS ago
    real lag_now;
    always @(code or half or sel or pol or start_deg) begin
        lag_now = lag_deg(code, half, sel, pol);
        cmp <= #(SETTLE_NS) ($cos(lag_now * 3.14159265358979 / 180.0) > 0.0);
    end

    // bank pieces against the code and half, in every state between edges
    always @(negedge clk) begin
        logic [3:1] segments;
        segments = {code >= 5'd24, code >= 5'd16, code >= 5'd8};
        piece_checks = piece_checks + 1;
        if (segment_on !== segments || code2_on !== (segments & {3{code[2]}}) ||
            code1_on !== (segments & {3{code[1]}}) || code0_on !== (segments & {3{code[0]}}) ||
            half_on !== (segments & {3{half}})) begin
            piece_errors = piece_errors + 1;
            $display("bank pieces wrong at code %0d half %0d: %b %b %b %b %b", code, half,
                     segment_on, code2_on, code1_on, code0_on, half_on);
        end
    end

    task automatic check_lock(input string name);
        real error;
        cases = cases + 1;
        error = wrap(lag_deg(code, half, sel, pol));
        if (!locked || error > LIMIT_DEG || error < -LIMIT_DEG) begin
            failures = failures + 1;
            $display("FAIL  %s: locked %0d, error %0.2f deg, code %0d sel %0d pol %0d",
                     name, locked, error, code, sel, pol);
        end else begin
            $display("pass  %s: error %0.2f deg", name, error);
        end
    endtask

    // reset released well ahead of an edge, alignment, read at edge 9
    task automatic align_from(input real phase);
        start_deg = phase;
        @(negedge clk);
        rst_n = 1'b0;
        #(PERIOD_NS / 4.0);
        rst_n = 1'b1;
        repeat (9) @(posedge clk);
        #1;
    endtask

    initial begin
        start_deg = 0.0;

        // quadrant starts and the specification's start phase
        align_from(45.0);  check_lock("start 45 deg");
        align_from(135.0); check_lock("start 135 deg");
        align_from(225.0); check_lock("start 225 deg");
        align_from(315.0); check_lock("start 315 deg");
        align_from(238.0); check_lock("start 238 deg");

        // short reset released 0.1 ms before an edge, after the tone's phase moved
        start_deg = 238.0;
        align_from(238.0);
        #(4.0e6);
        @(posedge clk);
        #(PERIOD_NS - 0.1e6 - 10.0e3);
        start_deg = 135.0 - STEP_DEG;
        rst_n = 1'b0;
        #(10.0e3);
        rst_n = 1'b1;
        repeat (9) @(posedge clk);
        #1;
        check_lock("short reset 0.1 ms before an edge");

        cases = cases + 1;
        if (piece_errors != 0) begin
            failures = failures + 1;
            $display("FAIL  bank pieces: %0d of %0d states wrong", piece_errors, piece_checks);
        end else begin
            $display("pass  bank pieces: %0d states", piece_checks);
        end

        $display("align_tb: %0d cases, %0d failed", cases, failures);
        $finish;
    end

endmodule
