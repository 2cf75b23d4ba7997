// ============================================================================
// abidqs_set_choice.sv : set of eyes, one candidate anchor a cycle
// ============================================================================

module abidqs_set_choice #(
    parameter int LANES = 8
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   start,

    input  logic [5:0]             eyes_start [LANES][4],
    input  logic [6:0]             eyes_centre [LANES][4],
    input  logic [LANES-1:0][2:0]  eyes_count,
    input  logic [6:0]             ui_half_samples,
    input  logic                   ui_valid,

    output logic                   done,
    output logic                   set_found,
    output logic [LANES-1:0][5:0]  eye_start,
    output logic [LANES-1:0][5:0]  eye_end,
    output logic [5:0]             start_earliest,
    output logic [5:0]             start_latest,
    output logic [5:0]             end_earliest,
    output logic [5:0]             end_latest
);

    localparam int ANCHORS = 4 * LANES;

    // a >= b, written as logic so that synthesis maps no carry chain
    function automatic logic at_least(input logic [6:0] a, input logic [6:0] b);
        logic result;

        result = 1'b1;
        for (int i = 0; i < 7; i++)
            result = (a[i] && !b[i]) || (!(a[i] ^ b[i]) && result);
        return result;
    endfunction

    // Largest and smallest over the lanes. One compare orders each pair of
    // lanes, and the pairs' larger and smaller values then go through a
    // tree each, which saves a compare a pair against two separate trees.
    localparam int PAIRS = LANES / 2;

    function automatic logic [13:0] lane_range(input logic [LANES-1:0][6:0] value);
        logic [6:0] high [PAIRS];
        logic [6:0] low [PAIRS];

        for (int i = 0; i < PAIRS; i++)
            if (at_least(value[2*i], value[2*i+1])) begin
                high[i] = value[2*i];
                low[i]  = value[2*i+1];
            end else begin
                high[i] = value[2*i+1];
                low[i]  = value[2*i];
            end
        for (int step = 1; step < PAIRS; step = step * 2)
            for (int i = 0; i + step < PAIRS; i = i + 2 * step) begin
                if (!at_least(high[i], high[i+step])) high[i] = high[i+step];
                if (at_least(low[i], low[i+step]))   low[i]  = low[i+step];
            end
        return {high[0], low[0]};
    endfunction

    // The anchor names one lane's eye. Every lane takes its eye nearest to
    // that centre, and the set counts if all centres lie within half a UI.
    // Of those, the set whose latest centre is nearest half a UI is kept.
    // The anchors pass through four registered stages, the first on the
    // start cycle itself, and the extent of the set chosen takes one more.
    logic [5:0]             anchor;
    logic [5:0]             anchor_now;
    logic                   anchor_run;
    logic                   all_lanes;
    logic [2:0]             end_lane;
    logic                   end_run;

    // Stage 1: the anchor's centre
    logic                   target_valid;
    logic                   target_exists;
    logic                   target_last;
    logic [6:0]             target;

    // Stage 2: each lane's nearest eye
    logic                   nearest_valid;
    logic                   nearest_exists;
    logic                   nearest_last;
    logic [LANES-1:0][1:0]  nearest;

    // Stage 3: spread of the set
    logic                   spread_valid;
    logic                   spread_exists;
    logic                   spread_last;
    logic [LANES-1:0][1:0]  spread_chosen;
    logic [6:0]             highest;
    logic [6:0]             lowest;

    logic [6:0]             best_score;
    logic [LANES-1:0][1:0]  chosen;
    logic                   chosen_last;

    always_comb begin
        all_lanes = 1'b1;
        for (int l = 0; l < LANES; l++)
            if (eyes_count[l] == 3'd0) all_lanes = 1'b0;
    end

    // ========================================================================
    // Stage logic
    // ========================================================================

    logic [2:0] anchor_lane;
    logic [1:0] anchor_eye;

    // After the last anchor the same select reads the chosen eyes' centres
    assign anchor_now  = start   ? 6'd0
                       : end_run ? {1'b0, end_lane, chosen[end_lane]}
                       : anchor;
    assign anchor_lane = anchor_now[4:2];
    assign anchor_eye  = anchor_now[1:0];

    // The anchor's lane, then its eye
    logic [6:0] anchor_row [4];
    logic [6:0] anchor_centre;
    logic [2:0] anchor_count;

    always_comb begin
        for (int k = 0; k < 4; k++) begin
            anchor_row[k] = '0;
            for (int l = 0; l < LANES; l++)
                anchor_row[k] = anchor_row[k] | ((anchor_lane == 3'(l)) ? eyes_centre[l][k] : 7'd0);
        end
        anchor_count = '0;
        for (int l = 0; l < LANES; l++)
            anchor_count = anchor_count | ((anchor_lane == 3'(l)) ? eyes_count[l] : 3'd0);
        anchor_centre = anchor_row[anchor_eye];
    end

    logic [LANES-1:0][1:0]  nearest_next;

    // A lane's eyes lie in scan order, so their distances to the target fall
    // and then rise. The nearest is the count of neighbour pairs whose
    // midpoint lies below the target, and a tie keeps the earlier eye. The
    // pairs below the target are always the first ones, so the count is
    // read from them as a thermometer code.
    always_comb begin
        for (int l = 0; l < LANES; l++) begin
            logic [2:0] closer;

            for (int k = 0; k < 3; k++) begin
                logic [6:0] midpoint;

                midpoint  = 7'((8'(eyes_centre[l][k]) + 8'(eyes_centre[l][k + 1])) >> 1);
                closer[k] = (3'(k + 1) < eyes_count[l]) && !at_least(midpoint, target);
            end
            nearest_next[l] = {closer[1], closer[0] ^ closer[1] ^ closer[2]};
        end
    end

    logic [6:0] highest_next;
    logic [6:0] lowest_next;

    // The centres are read from the list again with the registered choice
    logic [LANES-1:0][6:0] nearest_centre;

    always_comb
        for (int l = 0; l < LANES; l++)
            nearest_centre[l] = eyes_centre[l][nearest[l]];

    assign {highest_next, lowest_next} = lane_range(nearest_centre);

    logic       set_qualifies;
    logic [6:0] set_score;

    assign set_qualifies = spread_exists && all_lanes && ui_valid
                           && (highest - lowest <= (ui_half_samples >> 1));
    assign set_score     = (highest > (ui_half_samples >> 1))
                           ? highest - (ui_half_samples >> 1)
                           : (ui_half_samples >> 1) - highest;

    // ========================================================================
    // Registers
    // ========================================================================

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            anchor         <= '0;
            anchor_run     <= 1'b0;
            target_valid   <= 1'b0;
            target_exists  <= 1'b0;
            target_last    <= 1'b0;
            target         <= '0;
            nearest_valid  <= 1'b0;
            nearest_exists <= 1'b0;
            nearest_last   <= 1'b0;
            nearest        <= '0;
            spread_valid   <= 1'b0;
            spread_exists  <= 1'b0;
            spread_last    <= 1'b0;
            spread_chosen  <= '0;
            highest        <= '0;
            lowest         <= '0;
            best_score     <= '1;
            set_found      <= 1'b0;
            chosen         <= '0;
            chosen_last    <= 1'b0;
            done           <= 1'b0;
        end else begin
            if (start) begin
                anchor     <= 6'd1;
                anchor_run <= 1'b1;
                set_found  <= 1'b0;
                best_score <= '1;
                done       <= 1'b0;
            end else if (anchor_run) begin
                anchor <= anchor + 6'd1;
                if (anchor == 6'(ANCHORS - 1)) anchor_run <= 1'b0;
            end

            target_valid  <= start || anchor_run;
            target_exists <= ({1'b0, anchor_eye} < anchor_count);
            target_last   <= (anchor_now == 6'(ANCHORS - 1));
            target        <= anchor_centre;

            nearest_valid  <= target_valid;
            nearest_exists <= target_exists;
            nearest_last   <= target_last;
            nearest        <= nearest_next;

            spread_valid  <= nearest_valid;
            spread_exists <= nearest_exists;
            spread_last   <= nearest_last;
            spread_chosen <= nearest;
            highest       <= highest_next;
            lowest        <= lowest_next;

            chosen_last <= spread_valid && spread_last;
            if (spread_valid && set_qualifies && (!set_found || set_score < best_score)) begin
                set_found  <= 1'b1;
                best_score <= set_score;
                chosen     <= spread_chosen;
            end
            if (chosen_last) done <= 1'b1;
        end
    end

    // ========================================================================
    // Extent of the chosen set
    // ========================================================================

    // The eyes of the set are read from the list, which holds still until
    // the next scan. The starts' extent is registered, since the next step
    // reads it as soon as the choice is done. The ends are needed only after
    // the left region has been read, so they and their extent are found one
    // lane a cycle through the anchor's select. The ends have no reset.
    always_comb
        for (int l = 0; l < LANES; l++)
            eye_start[l] = eyes_start[l][chosen[l]];

    logic [5:0] earliest_next;
    logic [5:0] latest_next;

    // The starts are widened to the centres' width, so the top bit of
    // their extent is always zero.
    logic [LANES-1:0][6:0] eye_start_wide;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [6:0]            earliest_wide;
    logic [6:0]            latest_wide;
    /* verilator lint_on UNUSEDSIGNAL */

    always_comb
        for (int l = 0; l < LANES; l++)
            eye_start_wide[l] = 7'(eye_start[l]);

    assign {latest_wide, earliest_wide} = lane_range(eye_start_wide);
    assign earliest_next = 6'(earliest_wide);
    assign latest_next   = 6'(latest_wide);

    logic [5:0] lane_end;

    assign lane_end = 6'(anchor_centre - 7'(eye_start[end_lane]));

    always_ff @(posedge clk)
        if (end_run) eye_end[end_lane] <= lane_end;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_earliest <= '0;
            start_latest   <= '0;
            end_lane       <= '0;
            end_run        <= 1'b0;
            end_earliest   <= '0;
            end_latest     <= '0;
        end else begin
            start_earliest <= earliest_next;
            start_latest   <= latest_next;

            if (chosen_last) begin
                end_lane <= '0;
                end_run  <= 1'b1;
            end else if (end_run) begin
                end_lane <= end_lane + 3'd1;
                if (end_lane == 3'(LANES - 1)) end_run <= 1'b0;
                if (end_lane == 3'd0 || lane_end < end_earliest) end_earliest <= lane_end;
                if (end_lane == 3'd0 || lane_end > end_latest)   end_latest   <= lane_end;
            end
        end
    end

endmodule
