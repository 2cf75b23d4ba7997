// ============================================================================
// abidqs_set_choice.sv : set of eyes, one candidate anchor a cycle
// ============================================================================

module abidqs_set_choice
    import abidqs_compare_pkg::*;
#(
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


    // Largest and smallest over the lanes. Every pair of lanes is compared
    // at once, and each extreme is picked by a one-hot select, so that only
    // one compare lies in series. The largest is the first lane that no
    // other exceeds, the smallest the last lane that exceeds no other,
    // which keeps each select one-hot when lanes tie.
    function automatic logic [13:0] lane_range(input logic [LANES-1:0][6:0] value);
        logic [LANES*LANES-1:0]      order;
        logic [LANES-1:0]            top;
        logic [LANES-1:0]            bottom;
        logic [6:0]                  high;
        logic [6:0]                  low;

        order = '0;
        for (int i = 0; i < LANES; i++)
            for (int j = 0; j < LANES; j++)
                if (j > i) order[i*LANES+j] = at_least({2'b0, value[i]}, {2'b0, value[j]});

        for (int i = 0; i < LANES; i++) begin
            top[i]    = 1'b1;
            bottom[i] = 1'b1;
            for (int j = 0; j < LANES; j++)
                if (j < i) begin
                    top[i]    = top[i] && !order[j*LANES+i];
                    bottom[i] = bottom[i] && order[j*LANES+i];
                end else if (j > i) begin
                    top[i]    = top[i] && order[i*LANES+j];
                    bottom[i] = bottom[i] && !order[i*LANES+j];
                end
        end

        high = '0;
        low  = '0;
        for (int i = 0; i < LANES; i++) begin
            high = high | (top[i] ? value[i] : 7'd0);
            low  = low | (bottom[i] ? value[i] : 7'd0);
        end
        return {high, low};
    endfunction

    // The anchor names one lane's eye. Every lane takes its eye nearest to
    // that centre, and the set counts if all centres lie within half a UI.
    // Of those, the set whose latest centre is nearest half a UI is kept.
    // The anchors pass through six registered stages, the first on the
    // start cycle itself, and the extent of the set chosen takes two more.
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

    // Stage 3: centres of the nearest eyes
    logic                   place_valid;
    logic                   place_exists;
    logic                   place_last;
    logic [LANES-1:0][1:0]  place_chosen;
    logic [LANES-1:0][6:0]  place_centre;

    // Stage 4: spread of the set
    logic                   spread_valid;
    logic                   spread_exists;
    logic                   spread_last;
    logic [LANES-1:0][1:0]  spread_chosen;
    logic [6:0]             highest;
    logic [6:0]             lowest;

    // Stage 5: score of the set
    logic                   score_valid;
    logic                   score_last;
    logic                   score_qualifies;
    logic [6:0]             score;
    logic [LANES-1:0][1:0]  score_chosen;

    logic [6:0]             best_score;
    logic [LANES-1:0][1:0]  chosen;
    logic                   chosen_last;
    logic                   extent_last;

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

    // After the last anchor the same select reads the chosen eyes' centres.
    // The anchor returns to zero as the run ends, so the first anchor needs
    // no select on start.
    assign anchor_now  = end_run ? {1'b0, end_lane, chosen[end_lane]} : anchor;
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
    // read from them as a thermometer code. The list holds still from the
    // start on, so the midpoints are registered from it every cycle.
    logic [6:0] midpoint [LANES][3];

    always_ff @(posedge clk)
        for (int l = 0; l < LANES; l++)
            for (int k = 0; k < 3; k++)
                midpoint[l][k] <= 7'((8'(eyes_centre[l][k]) + 8'(eyes_centre[l][k + 1])) >> 1);

    always_comb begin
        for (int l = 0; l < LANES; l++) begin
            logic [2:0] closer;

            for (int k = 0; k < 3; k++)
                closer[k] = (3'(k + 1) < eyes_count[l]) && !at_least({2'b0, midpoint[l][k]}, {2'b0, target});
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

    assign {highest_next, lowest_next} = lane_range(place_centre);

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
            place_valid    <= 1'b0;
            place_exists   <= 1'b0;
            place_last     <= 1'b0;
            place_chosen   <= '0;
            place_centre   <= '0;
            spread_valid   <= 1'b0;
            spread_exists  <= 1'b0;
            spread_last    <= 1'b0;
            spread_chosen  <= '0;
            highest        <= '0;
            lowest          <= '0;
            score_valid     <= 1'b0;
            score_last      <= 1'b0;
            score_qualifies <= 1'b0;
            score           <= '0;
            score_chosen    <= '0;
            best_score     <= '1;
            set_found      <= 1'b0;
            chosen         <= '0;
            chosen_last    <= 1'b0;
            extent_last    <= 1'b0;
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
                if (anchor == 6'(ANCHORS - 1)) begin
                    anchor     <= '0;
                    anchor_run <= 1'b0;
                end
            end

            target_valid  <= start || anchor_run;
            target_exists <= ({1'b0, anchor_eye} < anchor_count);
            target_last   <= (anchor_now == 6'(ANCHORS - 1));
            target        <= anchor_centre;

            nearest_valid  <= target_valid;
            nearest_exists <= target_exists;
            nearest_last   <= target_last;
            nearest        <= nearest_next;

            place_valid  <= nearest_valid;
            place_exists <= nearest_exists;
            place_last   <= nearest_last;
            place_chosen <= nearest;
            place_centre <= nearest_centre;

            spread_valid  <= place_valid;
            spread_exists <= place_exists;
            spread_last   <= place_last;
            spread_chosen <= place_chosen;
            highest       <= highest_next;
            lowest        <= lowest_next;

            score_valid     <= spread_valid;
            score_last      <= spread_last;
            score_qualifies <= set_qualifies;
            score           <= set_score;
            score_chosen    <= spread_chosen;

            chosen_last <= score_valid && score_last;
            if (score_valid && score_qualifies && (!set_found || score < best_score)) begin
                set_found  <= 1'b1;
                best_score <= score;
                chosen     <= score_chosen;
            end
            extent_last <= chosen_last;
            if (extent_last) done <= 1'b1;
        end
    end

    // ========================================================================
    // Extent of the chosen set
    // ========================================================================

    // The eyes of the set are read from the list, which holds still until
    // the next scan. The starts are registered, and their extent a cycle
    // later, since the next step reads it as soon as the choice is done. The ends are needed only after
    // the left region has been read, so they and their extent are found one
    // lane a cycle through the anchor's select. The centre and the start of
    // the lane are registered first, and each end again before its compare.
    // The ends have no reset.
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

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) eye_start_wide <= '0;
        else
            for (int l = 0; l < LANES; l++)
                eye_start_wide[l] <= 7'(eye_start[l]);

    assign {latest_wide, earliest_wide} = lane_range(eye_start_wide);
    assign earliest_next = 6'(earliest_wide);
    assign latest_next   = 6'(latest_wide);

    logic [5:0] end_start;
    logic [2:0] write_lane;
    logic       write_run;
    logic [5:0] lane_end;
    logic       extent_run;
    logic       extent_first;
    logic [5:0] extent_end;

    assign lane_end = 6'(target - 7'(end_start));

    always_ff @(posedge clk)
        if (write_run) eye_end[write_lane] <= lane_end;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_earliest <= '0;
            start_latest   <= '0;
            end_lane       <= '0;
            end_run        <= 1'b0;
            end_start      <= '0;
            write_lane     <= '0;
            write_run      <= 1'b0;
            extent_run     <= 1'b0;
            extent_first   <= 1'b0;
            extent_end     <= '0;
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
            end

            end_start  <= eye_start[end_lane];
            write_lane <= end_lane;
            write_run  <= end_run;
            extent_run   <= write_run;
            extent_first <= (write_lane == 3'd0);
            extent_end   <= lane_end;
            if (extent_run) begin
                if (extent_first || !at_least(9'(extent_end), 9'(end_earliest))) end_earliest <= extent_end;
                if (extent_first || !at_least(9'(end_latest), 9'(extent_end)))   end_latest   <= extent_end;
            end
        end
    end

endmodule
