`timescale 1ns / 1ps

module logic_tb;

    import foglid_params::*;

    localparam real STEP_NS    = STEP_S * 1e9;
    localparam real PERIOD_NS  = 2.5e6;
    localparam real FIRST_NS   = 2.0e6;
    localparam real LIMIT_DEG  = 8.0;
    localparam real STEP_DEG   = 3.5;
    localparam int  LOOPS      = 5;
    localparam int  RELOCK     = 4;
    localparam real RELEASE_NS = 26.9e6;

    logic step = 1'b1;
    logic clk = 1'b0;
    logic rst_n = 1'b1;
    int   checks = 0;
    int   failures = 0;

    always #(STEP_NS / 2.0) step = ~step;

    initial begin
        #(FIRST_NS);
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2.0);
            clk = 1'b0;
            #(PERIOD_NS / 2.0);
        end
    end

    task automatic check(input string name, input bit ok, input string detail);
        checks++;
        if (ok) begin
            $display("pass  %s: %s", name, detail);
        end else begin
            failures++;
            $display("FAIL  %s: %s", name, detail);
        end
    endtask

    // loops from a full reset, the last one also from the short reset
    for (genvar number = 0; number < LOOPS; number++) begin : loops
        real        start_deg, tone_deg, vin, vf, theta_deg, lock_ns, window_from_ns, vf_sum;
        int         vf_count;
        logic       cmp, half, sel, pol, locked;
        logic [4:0] code;
        logic       short_rst_n = 1'b1;

        // each loop's tone set against its reset state's drive, in one task so
        // that no event ordering at time 0 can leave the tone behind
        task automatic set_start(input real degrees);
            start_deg = degrees;
            tone_deg  = degrees - ref_drive_deg;
        endtask

        source source (.step(step), .tone_v(2e-3), .tone_deg(tone_deg),
                       .tone_start_s(1.5e-3), .interferer_hz(14000.0), .interferer_v(0.0), .vin(vin));

        foglid loop (.step(step), .clk(clk), .rst_n(rst_n & short_rst_n), .vin(vin),
                     .start_deg(start_deg), .vf(vf), .cmp(cmp),
                     .theta_deg(theta_deg), .code(code), .half(half), .sel(sel), .pol(pol),
                     .locked(locked));

        initial begin
            lock_ns        = -1.0;
            window_from_ns = 0.0;
        end

        always @(posedge locked) lock_ns = $realtime;

        // The lock is read 3.5 to 4 ms after the ninth edge from release, as
        // in the whole-circuit bench.
        task automatic read_after(input real release_ns);
            window_from_ns = FIRST_NS + $ceil((release_ns - FIRST_NS) / PERIOD_NS) * PERIOD_NS
                           + 8.0 * PERIOD_NS + 3.5e6;
            vf_sum   = 0.0;
            vf_count = 0;
        endtask

        always @(posedge step) begin
            if (window_from_ns > 0.0 && $realtime > window_from_ns && $realtime <= window_from_ns + 0.5e6) begin
                vf_sum += vf;
                vf_count++;
            end
        end

        task automatic check_lock(input string name);
            real lock_edge_ns, mean_mv;
            lock_edge_ns = window_from_ns - 3.5e6;
            mean_mv = vf_count > 0 ? 1e3 * vf_sum / vf_count : 0.0;
            check({name, ", lock edge"}, locked === 1'b1 && lock_ns == lock_edge_ns,
                  $sformatf("locked %b, rose at %0.3f ms, expected %0.3f ms", locked, lock_ns * 1e-6,
                            lock_edge_ns * 1e-6));
            check({name, ", phase"}, ^{code, half, sel, pol} !== 1'bx && theta_deg >= -LIMIT_DEG &&
                  theta_deg <= LIMIT_DEG,
                  $sformatf("%0.2f deg at code %0d, sel %b, pol %b", theta_deg, code, sel, pol));
            check({name, ", output"}, vf_count > 0 && mean_mv > 0.0, $sformatf("%0.1f mV", mean_mv));
        endtask
    end

    initial begin
        string path;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "logic_tb: +params=FILE is required");
        read_params(path);

        loops[0].set_start(45.0);
        loops[1].set_start(135.0);
        loops[2].set_start(225.0);
        loops[3].set_start(315.0);
        loops[4].set_start(238.0);

        // full reset from 10 us to 0.2 ms, as in the whole-circuit bench
        loops[0].read_after(0.2e6);
        loops[1].read_after(0.2e6);
        loops[2].read_after(0.2e6);
        loops[3].read_after(0.2e6);
        loops[4].read_after(0.2e6);
        #(10e3);
        rst_n = 1'b0;
        #(190e3);
        rst_n = 1'b1;

        #(26.0e6 - 0.2e6);
        loops[0].check_lock("start 45 deg");
        loops[1].check_lock("start 135 deg");
        loops[2].check_lock("start 225 deg");
        loops[3].check_lock("start 315 deg");
        loops[4].check_lock("start 238 deg");

        // The tone moves to one step short of 135 deg and a 10 us reset is
        // released 0.1 ms before an edge, while the filter still holds the lock.
        loops[RELOCK].read_after(RELEASE_NS);
        #(RELEASE_NS - 10e3 - 26.0e6);
        loops[RELOCK].set_start(135.0 - STEP_DEG);
        loops[RELOCK].short_rst_n = 1'b0;
        #(10e3);
        loops[RELOCK].short_rst_n = 1'b1;

        #(loops[RELOCK].window_from_ns + 0.5e6 - RELEASE_NS);
        loops[RELOCK].check_lock("short reset 0.1 ms before an edge");

        $display("logic_tb: %0d checks, %0d failed", checks, failures);
        $finish;
    end

endmodule
