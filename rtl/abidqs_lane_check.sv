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
    logic [15:0] expected_full;
    logic [15:9] expected_scan;
    logic [15:0] expected_run;
    logic [15:9] expected;
    logic        count_word;
    logic        index_zero;
    logic        index_one;
    logic        index_run;
    logic        index_seven;
    logic        first_full;
    logic        first_scan;
    logic        run_all;
    logic        run_low;
    logic [15:0] misses_full;
    logic        miss_scan;
    logic [15:0] misses_run;
    logic [15:0] edges;
    logic [6:0]  edge_total;
    logic [6:0]  miss_total;
    logic [4:0]  edge_count;
    logic [3:0]  miss_low;
    logic [3:0]  miss_high;
    logic [6:0]  edge_sum;
    logic [6:0]  miss_sum;
    logic        full;

    // ------------------------------------------------------------------------
    // PRBS7 steps, x^7 + x^6 + 1
    // ------------------------------------------------------------------------

    // state[0] holds the newest bit. Every step is a fixed XOR network.
    function automatic logic [6:0] prbs_back(input logic [6:0] s, input int steps);
        for (int k = 0; k < steps; k++)
            s = {s[0] ^ s[6], s[6:1]};
        return s;
    endfunction

    function automatic logic [15:0] prbs_bits(input logic [6:0] s);
        logic [15:0] bits;
        for (int i = 0; i < 16; i++) begin
            bits[i] = s[6] ^ s[5];
            s       = {s[5:0], bits[i]};
        end
        return bits;
    endfunction

    // Both steps are linear, so every seed and expected bit is one XOR of a
    // fixed set of word or state bits. The sets are found at elaboration,
    // which keeps the XOR trees balanced instead of chained step by step.
    function automatic logic [16*7-1:0] state_masks();
        logic [16*7-1:0] masks;
        logic [15:0]     bits;
        for (int b = 0; b < 7; b++) begin
            bits = prbs_bits(7'(1) << b);
            for (int i = 0; i < 16; i++) masks[7*i + b] = bits[i];
        end
        return masks;
    endfunction

    // The seed takes word bits 6 to 0 in full checks and 14 to 8 in scans,
    // the lowest word bit as the oldest state bit.
    function automatic logic [7*16-1:0] seed_masks(input bit full_mode);
        logic [7*16-1:0] masks;
        logic [6:0]      bits;
        masks = '0;
        for (int b = 0; b < 16; b++) begin
            if (full_mode && b < 7)
                bits = prbs_back(7'(1) << (6 - b), 7);
            else if (!full_mode && b >= 8 && b < 15)
                bits = prbs_back(7'(1) << (14 - b), 15);
            else
                bits = '0;
            for (int j = 0; j < 7; j++) masks[16*j + b] = bits[j];
        end
        return masks;
    endfunction

    // Word 1 is checked against its own seed, so its expected bits are
    // composed straight from word bits rather than through the seed.
    function automatic logic [16*16-1:0] word_masks(input bit full_mode);
        logic [16*16-1:0] masks;
        logic [7*16-1:0]  seed;
        logic [16*7-1:0]  state;
        seed  = seed_masks(full_mode);
        state = state_masks();
        masks = '0;
        for (int i = 0; i < 16; i++)
            for (int j = 0; j < 7; j++)
                if (state[7*i + j]) masks[16*i +: 16] ^= seed[16*j +: 16];
        return masks;
    endfunction

    // Mask of expected bit i at [7i+6:7i] on the state, at [16i+15:16i] on word 1
    localparam logic [16*7-1:0]  STATE_MASK     = state_masks();
    localparam logic [16*16-1:0] FULL_WORD_MASK = word_masks(1'b1);
    localparam logic [16*16-1:0] SCAN_WORD_MASK = word_masks(1'b0);

    // ------------------------------------------------------------------------
    // Local copy of the check mode
    // ------------------------------------------------------------------------

    // full_check is decoded from the step far away in the sequencer. It only
    // changes between reads, so a local register adds nothing but a cycle.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) full <= 1'b0;
        else        full <= full_check;
    end

    // ------------------------------------------------------------------------
    // Transitions
    // ------------------------------------------------------------------------

    always_comb begin
        edges = word ^ {word[14:0], last_bit};
        if (index_zero) edges[0] = 1'b0;
    end

    // ------------------------------------------------------------------------
    // PRBS7 check
    // ------------------------------------------------------------------------

    // The generator loads seven received bits of word 1 and then runs free,
    // so each wrong bit counts once. The scan windows seed at bit 24 and stop
    // at bit 119, which keeps the marker and the postamble out of the check
    // for any stream shift of up to eight bits before the slip is trained.
    // The seven seed bits are run back to the state before word 1, so that
    // word 1 is checked by the same 16-bit step as the words after it. The
    // seed bits then match by construction and count no error.
    always_comb begin
        for (int i = 0; i < 16; i++) begin
            expected_full[i] = ^(word & FULL_WORD_MASK[16*i +: 16]);
            expected_run[i]  = ^(generator & STATE_MASK[7*i +: 7]);
        end

        // A scan checks word 1 at bit 15 only, and the generator takes bits
        // 9 to 15.
        for (int i = 9; i < 16; i++)
            expected_scan[i] = ^(word & SCAN_WORD_MASK[16*i +: 16]);

        if (word_index == 3'd1) expected = full ? expected_full[15:9] : expected_scan[15:9];
        else                    expected = expected_run[15:9];

        generator_next = (word_index == 3'd0) ? generator
                                              : {expected[9], expected[10], expected[11], expected[12],
                                                 expected[13], expected[14], expected[15]};

        misses_full = word ^ expected_full;
        miss_scan   = word[15] ^ expected_scan[15];
        misses_run  = word ^ expected_run;
    end

    // Checked bits by word: none of word 0, all of word 1 in full checks
    // and bit 15 in scans, all of words 2 to 6, all of word 7 in full
    // checks and its low byte in scans. The selects come from registers and
    // are applied after the popcounts, off the path of the word bits.
    assign count_word = word_valid && !read_start;
    assign first_full = count_word && index_one && full;
    assign first_scan = count_word && index_one && !full;
    assign run_all    = count_word && (index_run || (index_seven && full));
    assign run_low    = count_word && index_seven && !full;

    // The next word's index is decoded from the local word count, which
    // equals word_index whenever a word is valid. The decode is registered
    // so the selects start at flops in every lane.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            index_zero  <= 1'b1;
            index_one   <= 1'b0;
            index_run   <= 1'b0;
            index_seven <= 1'b0;
        end else if (read_start) begin
            index_zero  <= 1'b1;
            index_one   <= 1'b0;
            index_run   <= 1'b0;
            index_seven <= 1'b0;
        end else if (word_valid) begin
            index_zero  <= 1'b0;
            index_one   <= (words == 4'd0);
            index_run   <= (words >= 4'd1) && (words <= 4'd5);
            index_seven <= (words == 4'd6);
        end
    end

    // ------------------------------------------------------------------------
    // Counts
    // ------------------------------------------------------------------------

    function automatic logic [4:0] popcount(input logic [15:0] bits);
        logic [7:0][1:0] pairs;
        logic [3:0][2:0] quads;
        logic [1:0][3:0] octets;
        for (int i = 0; i < 8; i++) pairs[i]  = {1'b0, bits[2*i]} + {1'b0, bits[2*i+1]};
        for (int i = 0; i < 4; i++) quads[i]  = {1'b0, pairs[2*i]} + {1'b0, pairs[2*i+1]};
        for (int i = 0; i < 2; i++) octets[i] = {1'b0, quads[2*i]} + {1'b0, quads[2*i+1]};
        return {1'b0, octets[0]} + {1'b0, octets[1]};
    endfunction

    function automatic logic [3:0] popcount_half(input logic [7:0] bits);
        logic [3:0][1:0] pairs;
        logic [1:0][2:0] quads;
        for (int i = 0; i < 4; i++) pairs[i] = {1'b0, bits[2*i]} + {1'b0, bits[2*i+1]};
        for (int i = 0; i < 2; i++) quads[i] = {1'b0, pairs[2*i]} + {1'b0, pairs[2*i+1]};
        return {1'b0, quads[0]} + {1'b0, quads[1]};
    endfunction

    // A word's popcounts are registered and added to the totals in the next
    // cycle. The counts are the totals plus that last popcount, so they are
    // complete in the cycle after each word as before. A read brings at most
    // 128 bits, so the counts stay below 128 and need neither an eighth bit
    // nor saturation.
    // The miss popcount is registered as two halves because the word 1
    // compare already fills much of the cycle before it.
    assign edge_sum = edge_total + 7'(edge_count);
    assign miss_sum = miss_total + 7'(miss_low) + 7'(miss_high);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            edge_count <= '0;
            miss_low   <= '0;
            miss_high  <= '0;
            edge_total <= '0;
            miss_total <= '0;
        end else begin
            edge_count <= (word_valid && !read_start) ? popcount(edges)  : 5'd0;
            miss_low   <= first_full           ? popcount_half(misses_full[7:0])
                        : (run_all || run_low) ? popcount_half(misses_run[7:0])
                        :                        4'd0;
            miss_high  <= first_full ? popcount_half(misses_full[15:8])
                        : first_scan ? {3'd0, miss_scan}
                        : run_all    ? popcount_half(misses_run[15:8])
                        :              4'd0;
            edge_total <= read_start ? 7'd0 : edge_sum;
            miss_total <= read_start ? 7'd0 : miss_sum;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            words      <= '0;
            marker_ok  <= 1'b0;
            capture    <= '0;
            last_bit   <= 1'b0;
            generator  <= '0;
        end else if (read_start) begin
            words      <= '0;
            marker_ok  <= 1'b0;
            last_bit   <= 1'b0;
            generator  <= '0;
        end else if (word_valid) begin
            words      <= words + 4'd1;
            last_bit   <= word[15];
            generator  <= generator_next;
            if (word_index == 3'd0) begin
                marker_ok     <= (word == MARKER);
                capture[15:0] <= word;
            end
            if (word_index == 3'd1)
                capture[31:16] <= word;
        end
    end

    assign transitions = {1'b0, edge_sum};
    assign errors      = {1'b0, miss_sum};

endmodule
