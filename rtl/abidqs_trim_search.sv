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
    // edge, trim_margin sixty-fourths of that window.
    logic [5:0]            window_low [2][LANES];
    logic [5:0]            window_high [2][LANES];
    logic                  trips_busy;
    logic [2:0]            lane_index;
    logic [5:0]            width_rise;
    logic [5:0]            width_fall;
    logic [5:0]            width;
    logic [11:0]           product;
    logic [5:0]            distance;

    always_comb begin
        width_rise = window_high[0][lane_index] - window_low[0][lane_index];
        width_fall = window_high[1][lane_index] - window_low[1][lane_index];
        width      = (width_rise < width_fall) ? width_rise : width_fall;
        product    = width * trim_margin + 12'd32;
        distance   = width - 6'(product >> 6);
    end

    // ========================================================================
    // Registers
    // ========================================================================

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first_either <= '0;
            first_both   <= '0;
            any_either   <= '0;
            any_both     <= '0;
            low_either   <= '0;
            low_both     <= '0;
            high_either  <= '0;
            coarse_low   <= '0;
            coarse_high  <= '0;
            for (int l = 0; l < LANES; l++) begin
                refine_map[l]     <= '0;
                window_low[0][l]  <= '0;
                window_low[1][l]  <= '0;
                window_high[0][l] <= '0;
                window_high[1][l] <= '0;
            end
            fail_rise    <= '0;
            fail_fall    <= '0;
            trips_busy   <= 1'b0;
            trips_done   <= 1'b0;
            lane_index   <= '0;
            trim_rise    <= '0;
            trim_fall    <= '0;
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

            if (end_coarse) begin
                coarse_low  <= lowest_pass;
                coarse_high <= highest_pass;
                for (int l = 0; l < LANES; l++) refine_map[l] <= '0;
            end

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
                    window_low[side][l]  <= refined_low[l];
                    window_high[side][l] <= refined_high[l];
                    if (side) fail_fall[l] <= !any_either[l];
                    else      fail_rise[l] <= !any_either[l];
                end

            trips_done <= 1'b0;
            if (start_trips) begin
                trips_busy <= 1'b1;
                lane_index <= '0;
            end else if (trips_busy) begin
                trim_rise[lane_index] <= window_high[0][lane_index] - distance;
                trim_fall[lane_index] <= window_high[1][lane_index] - distance;
                lane_index <= lane_index + 3'd1;
                if (lane_index == 3'(LANES - 1)) begin
                    trips_busy <= 1'b0;
                    trips_done <= 1'b1;
                end
            end
        end
    end

endmodule
