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

        // The search's trials, edges 5 to 9 after a release: the bit on trial
        // kept means cmp was high, and the filter output at that edge must
        // have had the same sign.
        wire        loop_rst_n = rst_n & short_rst_n;
        int         edge_count = 0;
        int         trials = 0;
        real        trial_mv [0:4];
        logic       trial_kept [0:4];

        always @(negedge loop_rst_n) begin
            edge_count = 0;
            trials     = 0;
        end

        always @(posedge clk) begin
            real edge_vf;
            int  bit_number;
            if (loop_rst_n) begin
                edge_count++;
                if (edge_count >= 5 && edge_count <= 9) begin
                    edge_vf    = vf;
                    bit_number = 9 - edge_count;
                    #1;
                    trial_mv[edge_count - 5]   = 1e3 * edge_vf;
                    trial_kept[edge_count - 5] = code[bit_number];
                    trials++;
                end
            end
        end

        // the lock that the model's table predicts: each decision is the sign
        // of the settled filter output, cos(theta - lag), at that state
        function automatic real theta(input int code_value, input bit half_value, input bit sel_value,
                                      input bit pol_value);
            return wrap_deg(loop.reference.psi(code_value, half_value, sel_value, pol_value)
                            - loop.reference.psi(1, 1'b0, 1'b0, 1'b0) + start_deg);
        endfunction

        function automatic bit high(input int code_value, input bit sel_value, input bit pol_value);
            return $cos((theta(code_value, 1'b0, sel_value, pol_value) - mod_lag_deg) * PI / 180.0) > 0.0;
        endfunction

        // the search state from the two quadrant tests (I+ then Q+, at code 1),
        // as the logic's table gives it, then the binary search on the code
        task automatic predict(output logic [4:0] lock_code, output logic lock_sel, output logic lock_pol,
                               output real margin_deg);
            logic first, second, search_sel, search_pol;
            real  distance;
            first  = high(1, 1'b0, 1'b0);
            second = high(1, 1'b1, 1'b0);
            case ({first, second})
                2'b11: {search_sel, search_pol} = 2'b00;
                2'b01: {search_sel, search_pol} = 2'b10;
                2'b00: {search_sel, search_pol} = 2'b01;
                2'b10: {search_sel, search_pol} = 2'b11;
            endcase
            lock_code  = 5'b10000;
            margin_deg = 180.0;
            for (int bit_number = 4; bit_number >= 0; bit_number--) begin
                distance = wrap_deg(theta(lock_code, 1'b0, search_sel, search_pol) - mod_lag_deg);
                margin_deg = $min(margin_deg, $abs($abs(distance) - 90.0));
                if (!high(lock_code, search_sel, search_pol)) lock_code[bit_number] = 1'b0;
                if (bit_number > 0) lock_code[bit_number - 1] = 1'b1;
            end
            lock_sel = ~search_sel;
            lock_pol = search_sel ^ search_pol;
        endtask

        task automatic check_lock(input string name);
            real        lock_edge_ns, mean_mv, margin_deg;
            logic [4:0] expected_code;
            logic       expected_sel, expected_pol;
            bit         agree;
            string      record;
            lock_edge_ns = window_from_ns - 3.5e6;
            mean_mv = vf_count > 0 ? 1e3 * vf_sum / vf_count : 0.0;
            check({name, ", lock edge"}, locked === 1'b1 && lock_ns == lock_edge_ns,
                  $sformatf("locked %b, rose at %0.3f ms, expected %0.3f ms", locked, lock_ns * 1e-6,
                            lock_edge_ns * 1e-6));
            check({name, ", phase"}, ^{code, half, sel, pol} !== 1'bx && theta_deg >= -LIMIT_DEG &&
                  theta_deg <= LIMIT_DEG,
                  $sformatf("%0.2f deg at code %0d, sel %b, pol %b", theta_deg, code, sel, pol));
            check({name, ", output"}, vf_count > 0 && mean_mv > 0.0, $sformatf("%0.1f mV", mean_mv));

            predict(expected_code, expected_sel, expected_pol, margin_deg);
            check({name, ", code"}, code === expected_code && half === 1'b1 && sel === expected_sel &&
                  pol === expected_pol,
                  $sformatf("code %0d, half %b, sel %b, pol %b; the table gives code %0d, sel %b, pol %b (trials %0.2f deg or more from a zero)",
                            code, half, sel, pol, expected_code, expected_sel, expected_pol, margin_deg));
            agree = trials == 5;
            record = "";
            for (int trial = 0; trial < 5; trial++) begin
                if (trial_kept[trial] !== (trial_mv[trial] > 0.0)) agree = 1'b0;
                record = {record, $sformatf(" %b/%0.1f", trial_kept[trial], trial_mv[trial])};
            end
            check({name, ", trials"}, agree, $sformatf("%0d trials, bit kept / filter mV at its edge:%s", trials, record));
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
