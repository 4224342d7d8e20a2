`timescale 1ns / 1ps

module align (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [4:0] code,
    output logic       half,
    output logic       sel,
    output logic       pol,
    output logic       locked,
    output logic [3:1] segment_on,
    output logic [3:1] code2_on,
    output logic [3:1] code1_on,
    output logic [3:1] code0_on,
    output logic [3:1] half_on
);

    typedef enum logic [2:0] {
        RELEASE,
        QUAD_Q,
        FIRST_TRIAL,
        SEARCH,
        LOCKED
    } state_t;

    state_t     state;
    logic       reset_sync;
    logic       q1;
    logic [2:0] bit_index;

    // reset release
    // One stage is enough at 400 Hz. The stage also costs one clock, so the
    // reset state (code 1, I+) settles for at least a full period before q1.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 1'b0;
        else        reset_sync <= 1'b1;
    end

    // sequence
    // Every edge first samples cmp, which shows the state applied at an
    // earlier edge, then applies the next state.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= RELEASE;
            code      <= 5'd1;
            half      <= 1'b0;
            sel       <= 1'b0;
            pol       <= 1'b0;
            locked    <= 1'b0;
            q1        <= 1'b0;
            bit_index <= 3'd4;
        end else begin
            case (state)
                RELEASE: begin
                    if (reset_sync) begin
                        q1    <= cmp;
                        sel   <= 1'b1;
                        state <= QUAD_Q;
                    end
                end

                QUAD_Q: begin
                    // search output: the lock output turned back by 90 deg
                    case ({q1, cmp})
                        2'b11: begin sel <= 1'b0; pol <= 1'b0; end
                        2'b01: begin sel <= 1'b1; pol <= 1'b0; end
                        2'b00: begin sel <= 1'b0; pol <= 1'b1; end
                        2'b10: begin sel <= 1'b1; pol <= 1'b1; end
                    endcase
                    code      <= 5'b10000;
                    bit_index <= 3'd4;
                    state     <= FIRST_TRIAL;
                end

                // the largest step gets a second period to settle
                FIRST_TRIAL: state <= SEARCH;

                SEARCH: begin
                    // cmp high: the zero lies at a higher code
                    if (!cmp) code[bit_index] <= 1'b0;
                    if (bit_index != 3'd0) begin
                        code[bit_index - 3'd1] <= 1'b1;
                        bit_index <= bit_index - 3'd1;
                    end else begin
                        // lock output: 90 deg on from the search output
                        {sel, pol} <= {~sel, sel ^ pol};
                        half   <= 1'b1;
                        locked <= 1'b1;
                        state  <= LOCKED;
                    end
                end

                default: state <= LOCKED;
            endcase
        end
    end

    // bank pieces of segments 1 to 3
    // The pieces are decoded here rather than in the bank, so that each is one
    // switch to vss with a driven tee. Decoding gates in the bank stalled long
    // transients.
    assign segment_on = {code[4] & code[3], code[4], code[4] | code[3]};
    assign code2_on   = segment_on & {3{code[2]}};
    assign code1_on   = segment_on & {3{code[1]}};
    assign code0_on   = segment_on & {3{code[0]}};
    assign half_on    = segment_on & {3{half}};

endmodule
