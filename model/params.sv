`timescale 1ns / 1ps

package foglid_params;

    localparam real STEP_S = 0.25e-6;
    localparam real PI     = 3.14159265358979;

    real freq_hz;
    real mod_gain;
    real mod_efficiency;
    real mod_lag_deg;
    real mod_swing_v;
    real mod_offset_v;
    real lpf_gain;
    real lpf_pole_hz;
    real lpf_offset_v;
    real cmp_pole_hz;
    real cmp_hysteresis_v;
    real cmp_offset_v;
    real split_lead_deg;
    real limiter_i_deg;
    real limiter_q_deg;
    real ref_drive_deg;
    real tps_deg [0:31][0:1];

    function automatic real wrap_deg(input real degrees);
        return degrees - 360.0 * $floor((degrees + 180.0) / 360.0);
    endfunction

    // a whole token of digits, sign, point and exponent that reads as one number
    task automatic parse_number(input string token, output bit ok, output real value);
        string rest;
        byte   character;
        ok = 1'b1;
        for (int index = 0; index < token.len(); index++) begin
            character = token[index];
            if (!((character >= "0" && character <= "9") || character == "+" || character == "-" ||
                  character == "." || character == "e" || character == "E"))
                ok = 1'b0;
        end
        if ($sscanf(token, "%f%s", value, rest) != 1) ok = 1'b0;
    endtask

    task automatic parse_index(input string token, input int last, output bit ok, output int value);
        real number;
        parse_number(token, ok, number);
        if (number != $floor(number) || number < 0 || number > last) ok = 1'b0;
        value = ok ? int'(number) : 0;
    endtask

    task automatic read_params(input string path);
        localparam int COUNT = 16;
        string names [0:COUNT-1] = '{"freq_hz", "mod_gain", "mod_efficiency", "mod_lag_deg",
                                     "mod_swing_v", "mod_offset_v", "lpf_gain", "lpf_pole_hz",
                                     "lpf_offset_v", "cmp_pole_hz", "cmp_hysteresis_v",
                                     "cmp_offset_v", "split_lead_deg", "limiter_i_deg",
                                     "limiter_q_deg", "ref_drive_deg"};
        real    values [0:COUNT-1];
        int     seen [0:COUNT-1];
        int     table_seen [0:31][0:1];
        int     file, fields, line_number, found, code, half;
        bit     code_ok, half_ok, value_ok;
        string  line, name, first, second, third, extra;
        real    value;

        foreach (seen[index]) seen[index] = 0;
        foreach (table_seen[code_index, half_index]) table_seen[code_index][half_index] = 0;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "params: cannot open %s", path);

        line_number = 0;
        while ($fgets(line, file)) begin
            line_number++;
            name = "";
            fields = $sscanf(line, "%s %s %s %s %s", name, first, second, third, extra);
            if (fields <= 0 || name[0] == "#") continue;

            if (name == "tps_deg") begin
                parse_index(first, 31, code_ok, code);
                parse_index(second, 1, half_ok, half);
                parse_number(third, value_ok, value);
                if (fields != 4 || !code_ok || !half_ok || !value_ok)
                    $fatal(1, "params: %s line %0d: expected tps_deg CODE HALF value", path, line_number);
                if (table_seen[code][half])
                    $fatal(1, "params: %s line %0d: tps_deg %0d %0d repeated", path, line_number, code, half);
                table_seen[code][half] = 1;
                tps_deg[code][half] = value;
                continue;
            end

            found = -1;
            foreach (names[index]) if (names[index] == name) found = index;
            if (found < 0) $fatal(1, "params: %s line %0d: unknown name %s", path, line_number, name);
            parse_number(first, value_ok, value);
            if (fields != 2 || !value_ok)
                $fatal(1, "params: %s line %0d: %s needs one number", path, line_number, name);
            if (seen[found]) $fatal(1, "params: %s line %0d: %s repeated", path, line_number, name);
            seen[found] = 1;
            values[found] = value;
        end
        $fclose(file);

        foreach (seen[index])
            if (!seen[index]) $fatal(1, "params: %s: %s missing", path, names[index]);
        foreach (table_seen[code_index, half_index])
            if (!table_seen[code_index][half_index])
                $fatal(1, "params: %s: tps_deg %0d %0d missing", path, code_index, half_index);

        freq_hz          = values[0];
        mod_gain         = values[1];
        mod_efficiency   = values[2];
        mod_lag_deg      = values[3];
        mod_swing_v      = values[4];
        mod_offset_v     = values[5];
        lpf_gain         = values[6];
        lpf_pole_hz      = values[7];
        lpf_offset_v     = values[8];
        cmp_pole_hz      = values[9];
        cmp_hysteresis_v = values[10];
        cmp_offset_v     = values[11];
        split_lead_deg   = values[12];
        limiter_i_deg    = values[13];
        limiter_q_deg    = values[14];
        ref_drive_deg    = values[15];

        // the drive's step mean needs a step under half a tone period
        if (freq_hz <= 0.0 || freq_hz * STEP_S > 0.25)
            $fatal(1, "params: %s: freq_hz %g out of range", path, freq_hz);
        if (lpf_pole_hz <= 0.0 || cmp_pole_hz <= 0.0)
            $fatal(1, "params: %s: poles must be positive", path);
        if (mod_swing_v <= 0.0 || cmp_hysteresis_v < 0.0)
            $fatal(1, "params: %s: mod_swing_v and cmp_hysteresis_v out of range", path);
    endtask

endpackage
