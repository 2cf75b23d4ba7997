// ============================================================================
// abidqs_trim_search.sv : trip windows of both sides and the trims
// ============================================================================

module abidqs_trim_search #(
    parameter int LANES = 8
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   side,
    input  logic [5:0]             trim_margin,

    // Codes a fourth of the range apart, each read twice
    input  logic                   clear,
    input  logic                   take_coarse,
    input  logic [4:0]             coarse_index,
    input  logic                   end_coarse,

    // Three single codes outward from each coarse edge, each read twice
    input  logic                   take_refine,
    input  logic [3:0]             refine_index,
    input  logic                   end_side,

    input  logic [LANES-1:0]       pass,
    input  logic                   start_trips,

    output logic [LANES-1:0][5:0]  coarse_low,
    output logic [LANES-1:0][5:0]  coarse_high,
    output logic [LANES-1:0]       fail_rise,
    output logic [LANES-1:0]       fail_fall,
    output logic                   trips_done,
    output logic [LANES-1:0][5:0]  trim_rise,
    output logic [LANES-1:0][5:0]  trim_fall
);

    // ========================================================================
    // Coarse window
    // ========================================================================

    // The lower edge counts codes that passed in both reads where any did,
    // the upper edge those that passed in either.
    logic [LANES-1:0]       first_either;
    logic [LANES-1:0]       first_both;
    logic [LANES-1:0]       any_either;
    logic [LANES-1:0]       any_both;
    logic [LANES-1:0][3:0]  low_either;
    logic [LANES-1:0][3:0]  low_both;
    logic [LANES-1:0][3:0]  high_either;
    logic [LANES-1:0][5:0]  lowest_pass;
    logic [LANES-1:0][5:0]  highest_pass;

    always_comb begin
        for (int l = 0; l < LANES; l++) begin
            lowest_pass[l]  = any_both[l] ? {low_both[l], 2'b00}
                              : any_either[l] ? {low_either[l], 2'b00} : 6'd0;
            highest_pass[l] = any_either[l] ? {high_either[l], 2'b00} : 6'd0;
        end
    end

    // ========================================================================
    // Refined window
    // ========================================================================

    logic [5:0]            refine_map [LANES];
    logic [LANES-1:0][5:0] refined_low;
    logic [LANES-1:0][5:0] refined_high;
    logic [LANES-1:0]      refine_below;
    logic [2:0]            refine_code;

    assign refine_code = refine_index[3:1];

    always_comb begin
        for (int l = 0; l < LANES; l++) begin
            coarse_low[l]  = lowest_pass[l];
            coarse_high[l] = highest_pass[l];
            refined_low[l] = coarse_low[l];
            if (refine_map[l][2]) begin
                refined_low[l] = coarse_low[l] - 6'd1;
                if (refine_map[l][1]) begin
                    refined_low[l] = coarse_low[l] - 6'd2;
                    if (refine_map[l][0]) refined_low[l] = coarse_low[l] - 6'd3;
                end
            end

            refined_high[l] = coarse_high[l];
            if (refine_map[l][3]) begin
                refined_high[l] = coarse_high[l] + 6'd1;
                if (refine_map[l][4]) begin
                    refined_high[l] = coarse_high[l] + 6'd2;
                    if (refine_map[l][5]) refined_high[l] = coarse_high[l] + 6'd3;
                end
            end

            // Refine codes below zero are skipped
            refine_below[l] = (refine_code < 3'd3) && (7'(coarse_low[l]) + 7'(refine_code) < 7'd3);
        end
    end

    // ========================================================================
    // Trips, one lane a cycle
    // ========================================================================

    // Both trips sit the same distance below the tops of their windows. The
    // distance is the narrower window less the margin kept above its lower
    // edge, trim_margin sixty-fourths of that window. The rising window is
    // kept as its top and width, the falling one is still in the search.
    logic [LANES-1:0][5:0] rise_high;
    logic [LANES-1:0][5:0] rise_width;
    logic                  issuing;
    logic [2:0]            lane_index;
    logic                  width_valid;
    logic                  product_valid;
    logic [2:0]            width_lane;
    logic [2:0]            product_lane;
    logic [5:0]            width;
    logic [5:0]            product_width;
    logic [11:0]           product;
    logic [5:0]            width_fall;
    logic [5:0]            distance;

    assign width_fall = refined_high[lane_index] - refined_low[lane_index];
    assign distance   = product_width - 6'(product >> 6);

    // ========================================================================
    // Registers
    // ========================================================================

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first_either  <= '0;
            first_both    <= '0;
            any_either    <= '0;
            any_both      <= '0;
            low_either    <= '0;
            low_both      <= '0;
            high_either   <= '0;
            for (int l = 0; l < LANES; l++) refine_map[l] <= '0;
            rise_high     <= '0;
            rise_width    <= '0;
            fail_rise     <= '0;
            fail_fall     <= '0;
            issuing       <= 1'b0;
            lane_index    <= '0;
            width_valid   <= 1'b0;
            product_valid <= 1'b0;
            width_lane    <= '0;
            product_lane  <= '0;
            width         <= '0;
            product_width <= '0;
            product       <= '0;
            trips_done    <= 1'b0;
            trim_rise     <= '0;
            trim_fall     <= '0;
        end else begin
            if (clear) begin
                any_either <= '0;
                any_both   <= '0;
            end

            // First read of a code, then the second
            if (take_coarse)
                for (int l = 0; l < LANES; l++) begin
                    if (!coarse_index[0]) begin
                        first_either[l] <= pass[l];
                        first_both[l]   <= pass[l];
                    end else begin
                        if (first_either[l] || pass[l]) begin
                            if (!any_either[l]) low_either[l] <= coarse_index[4:1];
                            high_either[l] <= coarse_index[4:1];
                            any_either[l]  <= 1'b1;
                        end
                        if (first_both[l] && pass[l] && !any_both[l]) begin
                            low_both[l] <= coarse_index[4:1];
                            any_both[l] <= 1'b1;
                        end
                    end
                end

            if (end_coarse)
                for (int l = 0; l < LANES; l++) refine_map[l] <= '0;

            // Codes below the window must pass both reads, above it either
            if (take_refine)
                for (int l = 0; l < LANES; l++)
                    if (!refine_index[0])
                        refine_map[l][refine_code] <= pass[l] && !refine_below[l];
                    else if (refine_code < 3'd3)
                        refine_map[l][refine_code] <= refine_map[l][refine_code] && pass[l];
                    else
                        refine_map[l][refine_code] <= refine_map[l][refine_code] || pass[l];

            if (end_side)
                for (int l = 0; l < LANES; l++) begin
                    if (side) begin
                        fail_fall[l] <= !any_either[l];
                    end else begin
                        fail_rise[l]  <= !any_either[l];
                        rise_high[l]  <= refined_high[l];
                        rise_width[l] <= refined_high[l] - refined_low[l];
                    end
                end

            // Narrower width, its product with the margin, the trips
            if (start_trips) begin
                issuing    <= 1'b1;
                lane_index <= '0;
            end else if (issuing) begin
                lane_index <= lane_index + 3'd1;
                if (lane_index == 3'(LANES - 1)) issuing <= 1'b0;
            end

            width_valid   <= issuing;
            width_lane    <= lane_index;
            width         <= (rise_width[lane_index] < width_fall) ? rise_width[lane_index] : width_fall;
            product_valid <= width_valid;
            product_lane  <= width_lane;
            product_width <= width;
            product       <= width * trim_margin + 12'd32;

            trips_done <= 1'b0;
            if (product_valid) begin
                trim_rise[product_lane] <= rise_high[product_lane] - distance;
                trim_fall[product_lane] <= refined_high[product_lane] - distance;
                if (product_lane == 3'(LANES - 1)) trips_done <= 1'b1;
            end
        end
    end

endmodule
