`timescale 1ns / 1ps

module run;

    import foglid_params::*;

    localparam real STEP_NS    = STEP_S * 1e9;
    localparam real PERIOD_NS  = 2.5e6;
    localparam int  EDGES_KEPT = 10;

    logic       step = 1'b1;
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    real        start_deg, tone_deg, tone_v, tone_start_s, interferer_hz, interferer_v;
    real        vin, vf, theta_deg;
    logic       cmp, half, sel, pol, locked;
    logic [4:0] code;

    string case_name, path;
    real   end_s, mean_from_s, mean_sum, lock_ms;
    int    mean_count, edges;
    real   edge_mv [1:EDGES_KEPT];
    logic  edge_cmp [1:EDGES_KEPT];

    source source (.step(step), .tone_v(tone_v), .tone_deg(tone_deg), .tone_start_s(tone_start_s),
                   .interferer_hz(interferer_hz), .interferer_v(interferer_v), .vin(vin));

    foglid foglid (.step(step), .clk(clk), .rst_n(rst_n), .vin(vin), .start_deg(start_deg),
                   .vf(vf), .cmp(cmp), .theta_deg(theta_deg), .code(code), .half(half),
                   .sel(sel), .pol(pol), .locked(locked));

    task automatic real_plusarg(input string name, inout real value);
        string text;
        bit    ok;
        if ($value$plusargs({name, "=%s"}, text)) begin
            parse_number(text, ok, value);
            if (!ok) $fatal(1, "run: +%s=%s is not a number", name, text);
        end
    endtask

    task automatic report;
        if (case_name == "lockon") begin
            $display("phase_error_deg = %0.4f", theta_deg);
            $display("code = %0d", code);
            $display("sel = %0d", sel);
            $display("pol = %0d", pol);
            $display("locked = %0d", locked);
            if (lock_ms >= 0.0) $display("lock_ms = %0.4f", lock_ms);
            if (mean_count > 0) $display("output_mv = %0.4f", 1e3 * mean_sum / mean_count);
            for (int index = 1; index <= edges; index++) begin
                $display("edge_%0d_mv = %0.4f", index, edge_mv[index]);
                $display("edge_%0d_cmp = %0d", index, edge_cmp[index]);
            end
        end else if (mean_count > 0) begin
            real rejection_mv, expected_mv;
            rejection_mv = 1e3 * mean_sum / mean_count;
            expected_mv  = 1e3 * lpf_gain * 2.0 * mod_gain * tone_v / PI;
            $display("rejection_mv = %0.5f", rejection_mv);
            $display("expected_mv = %0.5f", expected_mv);
            $display("rejection_error_pct = %0.5f", 100.0 * (rejection_mv - expected_mv) / expected_mv);
        end
    endtask

    // settings
    initial begin
        if (!$value$plusargs("params=%s", path)) $fatal(1, "run: +params=FILE is required");
        if (!$value$plusargs("case=%s", case_name)) $fatal(1, "run: +case=lockon or +case=rejection is required");
        read_params(path);

        start_deg     = 238.0;
        interferer_hz = 14000.0;
        lock_ms       = -1.0;
        mean_sum      = 0.0;
        mean_count    = 0;
        edges         = 0;
        if (case_name == "lockon") begin
            tone_v       = 2e-3;
            interferer_v = 0.0;
            tone_start_s = 1.5e-3;
            mean_from_s  = 25.5e-3;
            end_s        = 26.0e-3;
        end else if (case_name == "rejection") begin
            tone_v       = 100e-6;
            interferer_v = 2e-3;
            tone_start_s = 0.0;
            mean_from_s  = 20e-3;
            end_s        = 30e-3;
        end else begin
            $fatal(1, "run: unknown case %s", case_name);
        end
        real_plusarg("start_deg", start_deg);
        real_plusarg("tone_v", tone_v);
        real_plusarg("interferer_hz", interferer_hz);
        real_plusarg("interferer_v", interferer_v);

        // the reset state in phase with the tone
        if (case_name == "rejection") start_deg = 0.0;

        // the tone set against the reset state's drive, as the lock-on deck does
        tone_deg = start_deg - ref_drive_deg;
    end

    // time step and clock, rising edges at 2.0 ms + k * 2.5 ms
    always #(STEP_NS / 2.0) step = ~step;

    initial begin
        #(2.0e6);
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2.0);
            clk = 1'b0;
            #(PERIOD_NS / 2.0);
        end
    end

    // reset from 10 us to 0.2 ms, or held from 1 ns for the rejection
    initial begin
        #1;
        if (case_name == "lockon") begin
            #(10e3 - 1);
            rst_n = 1'b0;
            #(190e3);
            rst_n = 1'b1;
        end else begin
            rst_n = 1'b0;
        end
    end

    // readings
    always @(posedge clk) begin
        if (edges < EDGES_KEPT) begin
            edges++;
            edge_mv[edges]  = 1e3 * vf;
            edge_cmp[edges] = cmp;
        end
    end

    always @(posedge locked) if (lock_ms < 0.0) lock_ms = $realtime * 1e-6;

    always @(posedge step) begin
        if (vf != vf || vf > 1e3 || vf < -1e3) begin
            report();
            $fatal(1, "run: filter output %g at %0.4f ms", vf, $realtime * 1e-6);
        end
        if ($realtime * 1e-9 > mean_from_s) begin
            mean_sum += vf;
            mean_count++;
        end
        if ($realtime * 1e-9 >= end_s) begin
            report();
            $finish;
        end
    end

endmodule
