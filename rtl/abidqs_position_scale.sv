// ============================================================================
// abidqs_position_scale.sv : strobe delay scale in fine steps
// ============================================================================

module abidqs_position_scale
    import abidqs_compare_pkg::*;
 (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              half,
    input  logic [4:0]        fine_per_coarse,
    input  logic [3:1][7:0]   coarse_weight,

    output logic [15:0][7:0]  tap_position,
    output logic [7:0]        eye_stride,
    output logic [7:0]        eye_samples,

    input  logic [7:0]        position,
    output logic [3:0]        coarse,
    output logic [3:0]        fine
);



    function automatic int top_bit(input int c);
        int top;

        top = 0;
        for (int b = 0; b < 4; b++)
            if (c[b]) top = b;
        return top;
    endfunction

    // ========================================================================
    // Tap positions
    // ========================================================================

    // The binary weights of the coarse taps are not exactly 1:2:4:8, so each
    // coarse bit has its own weight in fine steps. One count for every tap
    // would put taps 7 and 8 out of order. The settings are static during
    // training, so the table is registered, and each tap adds the weight of
    // its top bit to the registered tap below it. A new setting takes three
    // cycles to reach tap 15.
    logic [3:0][7:0]  weight;
    logic [15:1][7:0] tap_next;
    logic [7:0]       last_position;

    assign weight = {coarse_weight, 8'(fine_per_coarse)};

    always_comb
        for (int c = 1; c < 16; c++)
            tap_next[c] = tap_position[c - (1 << top_bit(c))] + weight[top_bit(c)];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tap_position  <= '0;
            last_position <= '0;
            eye_stride    <= '0;
        end else begin
            tap_position[15:1] <= tap_next;
            last_position <= tap_position[15] + 8'd15;

            // Samples about 70 ps apart at both rates, since half speed
            // doubles the steps.
            eye_stride <= half ? (8'(fine_per_coarse) + 8'd2) >> 2 : (8'(fine_per_coarse) + 8'd1) >> 1;
        end
    end

    // ========================================================================
    // Samples of the eye scan
    // ========================================================================

    // Number of stride multiples at or below the last position, at most 64.
    // The count runs again and again by repeated addition, so a change of
    // the settings shows within 70 cycles, well inside bias settling.
    logic [6:0]  sample_count;
    logic [11:0] sample_reach;
    logic [11:0] next_reach;

    assign next_reach = sample_reach + 12'(eye_stride);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sample_count <= '0;
            sample_reach <= '0;
            eye_samples  <= '0;
        end else if (sample_count == 7'd63 || next_reach > 12'(last_position)) begin
            eye_samples  <= 8'(sample_count) + 8'd1;
            sample_count <= '0;
            sample_reach <= '0;
        end else begin
            sample_count <= sample_count + 7'd1;
            sample_reach <= next_reach;
        end
    end

    // ========================================================================
    // Position to codes
    // ========================================================================

    // The latest tap at or below the position, and the rest in fine steps.
    // The compares are plain logic and the tap is picked by a one-hot
    // select, so that no carry chain or priority chain is mapped in series.
    // The rest above every tap is formed beside its compare and picked by
    // the same select. It saturates when the position reaches 16 past the
    // tap, so only its low four bits are subtracted.
    logic [15:0]      at_or_below;
    logic [15:0]      latest;
    logic [15:0][3:0] tap_fine;
    logic [3:0]       coarse_next;
    logic [3:0]       fine_next;

    always_comb begin
        for (int c = 0; c < 16; c++) begin
            logic [7:0] tap;
            logic [8:0] tap_far;
            logic [3:0] rest;

            tap            = (c == 0) ? 8'd0 : tap_position[c];
            tap_far        = 9'(tap) + 9'd16;
            rest           = position[3:0] - tap[3:0];
            at_or_below[c] = (c == 0) || at_least({1'b0, position}, {1'b0, tap});
            tap_fine[c]    = at_least({1'b0, position}, tap_far) ? 4'd15 : rest;
        end

        for (int c = 0; c < 16; c++)
            latest[c] = at_or_below[c] && !(|(at_or_below >> (c + 1)));

        coarse_next = '0;
        fine_next   = '0;
        for (int c = 0; c < 16; c++) begin
            coarse_next = coarse_next | (latest[c] ? 4'(c) : 4'd0);
            fine_next   = fine_next | (latest[c] ? tap_fine[c] : 4'd0);
        end
    end

    // Codes a cycle after their position
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            coarse <= '0;
            fine   <= '0;
        end else begin
            coarse <= coarse_next;
            fine   <= fine_next;
        end
    end

endmodule
