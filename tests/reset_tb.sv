`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD_NS = 2.5e6;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       cmp = 1'bx;
    logic [4:0] code;
    logic       half, sel, pol, locked;
    logic [3:1] segment_on, code2_on, code1_on, code0_on, half_on;

    int unknowns = 0;
    int readings = 0;

    align dut (.clk(clk), .rst_n(rst_n), .cmp(cmp), .code(code), .half(half), .sel(sel),
               .pol(pol), .locked(locked), .segment_on(segment_on), .code2_on(code2_on),
               .code1_on(code1_on), .code0_on(code0_on), .half_on(half_on));

    // every output bit that is not 0 or 1
    task automatic read_outputs(input string where);
        logic [23:0] outputs;
        int count;
        outputs = {code, half, sel, pol, locked, segment_on, code2_on, code1_on, code0_on, half_on};
        count = 0;
        for (int bit_number = 0; bit_number < $bits(outputs); bit_number++)
            if (outputs[bit_number] !== 1'b0 && outputs[bit_number] !== 1'b1) count++;
        readings++;
        unknowns += count;
        if (count != 0) $display("FAIL  %s: %0d unknown output bits, %b", where, count, outputs);
    endtask

    initial begin
        // reset before any clock edge, with cmp unknown
        #(0.1e6);
        rst_n = 1'b0;
        #1;
        read_outputs("reset asserted");

        // clock edges during reset, cmp unknown and then driven
        #(0.2e6);
        repeat (2) begin
            clk = 1'b1;
            #(PERIOD_NS / 2.0);
            read_outputs("reset, clock high, cmp unknown");
            clk = 1'b0;
            #(PERIOD_NS / 2.0);
        end
        cmp = 1'b0;
        #(0.1e6);
        read_outputs("reset, cmp driven");

        // release between edges, then the sequence and beyond with cmp toggling
        rst_n = 1'b1;
        #1;
        read_outputs("released");
        for (int edge_number = 1; edge_number <= 14; edge_number++) begin
            #(PERIOD_NS / 2.0);
            clk = 1'b1;
            #1;
            read_outputs($sformatf("edge %0d", edge_number));
            #(PERIOD_NS / 4.0);
            cmp = ~cmp ^ edge_number[1];
            #(PERIOD_NS / 4.0 - 1);
            clk = 1'b0;
            read_outputs($sformatf("after edge %0d", edge_number));
        end

        $display("reset_tb: %0d readings, %0d unknown output bits", readings, unknowns);
        $finish;
    end

endmodule
