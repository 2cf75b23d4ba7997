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
    logic [6:0]  seed_full;
    logic [6:0]  seed_scan;
    logic [6:0]  state;
    logic [15:0] expected;
    logic [15:0] check_mask;
    logic [15:0] edges;
    logic [15:0] misses;
    logic [6:0]  edge_total;
    logic [6:0]  miss_total;
    logic [4:0]  edge_count;
    logic [4:0]  miss_count;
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

    // Mask of state bit j at [16j+15:16j], of expected bit i at [7i+6:7i]
    localparam logic [7*16-1:0] FULL_SEED_MASK = seed_masks(1'b1);
    localparam logic [7*16-1:0] SCAN_SEED_MASK = seed_masks(1'b0);
    localparam logic [16*7-1:0] STATE_MASK     = state_masks();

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
        if (word_index == 3'd0) edges[0] = 1'b0;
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
        for (int j = 0; j < 7; j++) begin
            seed_full[j] = ^(word & FULL_SEED_MASK[16*j +: 16]);
            seed_scan[j] = ^(word & SCAN_SEED_MASK[16*j +: 16]);
        end

        if (word_index == 3'd1) state = full ? seed_full : seed_scan;
        else                    state = generator;

        for (int i = 0; i < 16; i++)
            expected[i] = ^(state & STATE_MASK[7*i +: 7]);

        generator_next = (word_index == 3'd0) ? generator
                                              : {expected[9], expected[10], expected[11], expected[12],
                                                 expected[13], expected[14], expected[15]};

        case (word_index)
            3'd0:    check_mask = 16'h0000;
            3'd1:    check_mask = full ? 16'hFFFF : 16'h8000;
            3'd7:    check_mask = full ? 16'hFFFF : 16'h00FF;
            default: check_mask = 16'hFFFF;
        endcase

        misses = (word ^ expected) & check_mask;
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

    // A word's popcounts are registered and added to the totals in the next
    // cycle. The counts are the totals plus that last popcount, so they are
    // complete in the cycle after each word as before. A read brings at most
    // 128 bits, so the counts stay below 128 and need neither an eighth bit
    // nor saturation.
    assign edge_sum = edge_total + 7'(edge_count);
    assign miss_sum = miss_total + 7'(miss_count);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            edge_count <= '0;
            miss_count <= '0;
            edge_total <= '0;
            miss_total <= '0;
        end else begin
            edge_count <= (word_valid && !read_start) ? popcount(edges)  : 5'd0;
            miss_count <= (word_valid && !read_start) ? popcount(misses) : 5'd0;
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
