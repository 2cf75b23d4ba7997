// ============================================================================
// abidqs_position_scale.sv : strobe delay scale in fine steps
// ============================================================================

module abidqs_position_scale (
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

    // ========================================================================
    // Tap positions
    // ========================================================================

    // The binary weights of the coarse taps are not exactly 1:2:4:8, so each
    // coarse bit has its own weight in fine steps. One count for every tap
    // would put taps 7 and 8 out of order. The settings are static during
    // training, so the table is registered to keep its adders off the paths.
    logic [7:0] last_position;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tap_position  <= '0;
            last_position <= '0;
            eye_stride    <= '0;
        end else begin
            for (int c = 0; c < 16; c++)
                tap_position[c] <= (c[0] ? 8'(fine_per_coarse) : 8'd0)
                                   + (c[1] ? coarse_weight[1] : 8'd0)
                                   + (c[2] ? coarse_weight[2] : 8'd0)
                                   + (c[3] ? coarse_weight[3] : 8'd0);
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
    // the settings shows within 65 cycles, well inside bias settling.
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

    // The latest tap at or below the position, and the rest in fine steps
    logic [15:1] at_or_below;
    logic [3:0]  coarse_next;
    logic [8:0]  rest [16];

    always_comb begin
        rest[0] = {1'b0, position};
        for (int c = 1; c < 16; c++) begin
            rest[c]        = {1'b0, position} - {1'b0, tap_position[c]};
            at_or_below[c] = !rest[c][8];
        end

        coarse_next = '0;
        for (int c = 1; c < 16; c++)
            if (at_or_below[c]) coarse_next = 4'(c);
    end

    logic [7:0] fine_rest;
    logic [3:0] fine_next;

    always_comb begin
        fine_rest = position;
        for (int c = 1; c < 16; c++)
            if (coarse_next == 4'(c)) fine_rest = rest[c][7:0];
        fine_next = (fine_rest > 8'd15) ? 4'd15 : fine_rest[3:0];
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
