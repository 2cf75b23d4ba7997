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

    // The lower edge is the lowest code that passed in both reads where any
    // did, else the lowest that passed in either. One register holds it,
    // because a code that passed in both also passed in either. The upper
    // edge is the highest code that passed in either read.
    logic [LANES-1:0]       first_pass;
    logic [LANES-1:0]       any_either;
    logic [LANES-1:0]       any_both;
    logic [LANES-1:0][3:0]  low_step;
    logic [LANES-1:0][3:0]  high_step;

    // ========================================================================
    // Refined window
    // ========================================================================

    // The coarse edges are multiples of four, so an edge moved by up to three
    // refine codes needs no adder.
    logic [5:0]            refine_map [LANES];
    logic [LANES-1:0][5:0] refined_low;
    logic [LANES-1:0][5:0] refined_high;
    logic [LANES-1:0]      refine_below;
    logic [2:0]            refine_code;

    assign refine_code = refine_index[3:1];

    always_comb begin
        for (int l = 0; l < LANES; l++) begin
            logic [3:0] low_coarse;
            logic [3:0] high_coarse;
            logic [1:0] below;
            logic [1:0] above;

            low_coarse  = any_either[l] ? low_step[l] : 4'd0;
            high_coarse = any_either[l] ? high_step[l] : 4'd0;
            coarse_low[l]  = {low_coarse, 2'b00};
            coarse_high[l] = {high_coarse, 2'b00};

            below = !refine_map[l][2] ? 2'd0 : !refine_map[l][1] ? 2'd1 : !refine_map[l][0] ? 2'd2 : 2'd3;
            above = !refine_map[l][3] ? 2'd0 : !refine_map[l][4] ? 2'd1 : !refine_map[l][5] ? 2'd2 : 2'd3;
            refined_low[l]  = (below == 2'd0) ? {low_coarse, 2'b00} : {low_coarse - 4'd1, 2'd0 - below};
            refined_high[l] = {high_coarse, above};

            // Refine codes below zero are skipped
            refine_below[l] = (refine_code < 3'd3) && (low_coarse == 4'd0);
        end
    end

    // ========================================================================
    // Trips, one lane a cycle
    // ========================================================================

    // Both trips sit the same distance below the tops of their windows. The
    // distance is the narrower window less the margin kept above its lower
    // edge, trim_margin sixty-fourths of that window. The rising window is
    // kept as its edges, the falling one is still in the search. The first
    // lane is picked in the cycle that starts the trips. Each lane's trips
    // replace its rising edges once both are read.
    logic [LANES-1:0][5:0] rise_high;
    logic [LANES-1:0][5:0] rise_low;
    logic                  issuing;
    logic [2:0]            lane_index;
    logic                  pair_valid;
    logic                  width_valid;
    logic                  product_valid;
    logic [2:0]            pair_lane;
    logic [2:0]            width_lane;
    logic [2:0]            product_lane;
    logic [5:0]            pair_rise;
    logic [5:0]            pair_fall;
    logic [5:0]            width;
    logic [5:0]            product_width;
    logic [11:0]           product;
    logic [5:0]            distance;

    assign distance  = product_width - 6'(product >> 6);
    assign trim_rise = rise_high;
    assign trim_fall = rise_low;

    // ========================================================================
    // Registers
    // ========================================================================

    // The first results, edges and refine bits have no reset. Each is
    // written before it is read: the edges where a code has passed, and
    // the refine bits at the end of the coarse sweep.
    always_ff @(posedge clk) begin
        if (take_coarse && !coarse_index[0]) first_pass <= pass;

        if (take_coarse && coarse_index[0])
            for (int l = 0; l < LANES; l++) begin
                if (first_pass[l] || pass[l]) high_step[l] <= coarse_index[4:1];
                if (first_pass[l] && pass[l] && !any_both[l])
                    low_step[l] <= coarse_index[4:1];
                else if ((first_pass[l] || pass[l]) && !any_either[l])
                    low_step[l] <= coarse_index[4:1];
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
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            any_either    <= '0;
            any_both      <= '0;
            rise_high     <= '0;
            rise_low      <= '0;
            fail_rise     <= '0;
            fail_fall     <= '0;
            issuing       <= 1'b0;
            lane_index    <= '0;
            pair_valid    <= 1'b0;
            width_valid   <= 1'b0;
            product_valid <= 1'b0;
            pair_lane     <= '0;
            width_lane    <= '0;
            product_lane  <= '0;
            pair_rise     <= '0;
            pair_fall     <= '0;
            width         <= '0;
            product_width <= '0;
            product       <= '0;
            trips_done    <= 1'b0;
        end else begin
            if (clear) begin
                any_either <= '0;
                any_both   <= '0;
            end

            // Second read of a code
            if (take_coarse && coarse_index[0])
                for (int l = 0; l < LANES; l++) begin
                    if (first_pass[l] || pass[l]) any_either[l] <= 1'b1;
                    if (first_pass[l] && pass[l]) any_both[l] <= 1'b1;
                end

            if (end_side)
                for (int l = 0; l < LANES; l++) begin
                    if (side) begin
                        fail_fall[l] <= !any_either[l];
                    end else begin
                        fail_rise[l]  <= !any_either[l];
                        rise_high[l]  <= refined_high[l];
                        rise_low[l]   <= refined_low[l];
                    end
                end

            // Both widths, the narrower, its product with the margin, the trips
            if (start_trips || issuing) begin
                lane_index <= lane_index + 3'd1;
                issuing    <= (lane_index != 3'(LANES - 1));
            end

            pair_valid    <= start_trips || issuing;
            pair_lane     <= lane_index;
            pair_rise     <= rise_high[lane_index] - rise_low[lane_index];
            pair_fall     <= refined_high[lane_index] - refined_low[lane_index];
            width_valid   <= pair_valid;
            width_lane    <= pair_lane;
            width         <= (pair_rise < pair_fall) ? pair_rise : pair_fall;
            product_valid <= width_valid;
            product_lane  <= width_lane;
            product_width <= width;
            product       <= width * trim_margin + 12'd32;

            trips_done <= 1'b0;
            if (product_valid) begin
                rise_high[product_lane]  <= rise_high[product_lane] - distance;
                rise_low[product_lane]   <= refined_high[product_lane] - distance;
                if (product_lane == 3'(LANES - 1)) trips_done <= 1'b1;
            end
        end
    end

endmodule
