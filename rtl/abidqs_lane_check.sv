// ============================================================================
// abidqs_lane_check.sv : marker, PRBS7 and transition check of one lane
// ============================================================================

module abidqs_lane_check #(
    parameter logic [15:0] MARKER = 16'h11ED
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        read_start,
    input  logic        word_valid,
    input  logic [2:0]  word_index,
    input  logic [15:0] word,
    input  logic        full_check,
    output logic [3:0]  words,
    output logic [7:0]  transitions,
    output logic [7:0]  errors,
    output logic        marker_ok,
    output logic [31:0] capture
);

    logic        last_bit;
    logic [6:0]  generator;
    logic [6:0]  generator_next;
    logic [15:0] edges;
    logic [15:0] misses;
    logic [4:0]  edge_count;
    logic [4:0]  miss_count;
    logic [8:0]  transitions_sum;
    logic [8:0]  errors_sum;

    // ------------------------------------------------------------------------
    // Transitions
    // ------------------------------------------------------------------------

    always_comb begin
        edges = word ^ {word[14:0], last_bit};
        if (word_index == 3'd0) edges[0] = 1'b0;
    end

    // ------------------------------------------------------------------------
    // PRBS7 generator, x^7 + x^6 + 1
    // ------------------------------------------------------------------------

    // The generator loads seven received bits of word 1 and then runs free,
    // so each wrong bit counts once. The scan windows seed at bit 24 and stop
    // at bit 119, which keeps the marker and the postamble out of the check
    // for any stream shift of up to eight bits before the slip is trained.
    always_comb begin
        logic [6:0] state;
        logic [3:0] seed_offset;
        logic [7:0] last_position;
        logic [7:0] position;
        logic       expected;

        state         = generator;
        seed_offset   = full_check ? 4'd0 : 4'd8;
        last_position = full_check ? 8'd127 : 8'd119;
        misses        = '0;
        expected      = 1'b0;

        for (int i = 0; i < 16; i++) begin
            position = {1'b0, word_index, 4'(i)};
            if (word_index == 3'd1 && 5'(i) >= {1'b0, seed_offset}
                                   && 5'(i) <  {1'b0, seed_offset} + 5'd7) begin
                state = {state[5:0], word[i]};
            end else if (word_index >= 3'd2
                         || (word_index == 3'd1 && 5'(i) >= {1'b0, seed_offset} + 5'd7)) begin
                expected  = state[6] ^ state[5];
                misses[i] = (word[i] != expected) && (position <= last_position);
                state     = {state[5:0], expected};
            end
        end

        generator_next = state;
    end

    // ------------------------------------------------------------------------
    // Counts
    // ------------------------------------------------------------------------

    always_comb begin
        edge_count = '0;
        miss_count = '0;
        for (int i = 0; i < 16; i++) begin
            edge_count = edge_count + {4'd0, edges[i]};
            miss_count = miss_count + {4'd0, misses[i]};
        end
    end

    assign transitions_sum = {1'b0, transitions} + {4'd0, edge_count};
    assign errors_sum      = {1'b0, errors} + {4'd0, miss_count};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            words       <= '0;
            transitions <= '0;
            errors      <= '0;
            marker_ok   <= 1'b0;
            capture     <= '0;
            last_bit    <= 1'b0;
            generator   <= '0;
        end else if (read_start) begin
            words       <= '0;
            transitions <= '0;
            errors      <= '0;
            marker_ok   <= 1'b0;
            last_bit    <= 1'b0;
            generator   <= '0;
        end else if (word_valid) begin
            words       <= words + 4'd1;
            transitions <= transitions_sum[8] ? 8'hFF : transitions_sum[7:0];
            errors      <= errors_sum[8] ? 8'hFF : errors_sum[7:0];
            last_bit    <= word[15];
            generator   <= generator_next;
            if (word_index == 3'd0) begin
                marker_ok     <= (word == MARKER);
                capture[15:0] <= word;
            end
            if (word_index == 3'd1)
                capture[31:16] <= word;
        end
    end

endmodule
