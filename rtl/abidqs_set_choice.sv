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

    // The anchor names one lane's eye. Every lane takes its eye nearest to
    // that centre, and the set counts if all centres lie within half a UI.
    // Of those, the set whose latest centre is nearest half a UI is kept.
    // The anchors pass through four registered stages.
    logic [5:0]             anchor;
    logic                   anchor_run;
    logic                   all_lanes;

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
    logic [LANES-1:0][6:0]  nearest_centre;

    // Stage 3: spread of the set
    logic                   spread_valid;
    logic                   spread_exists;
    logic                   spread_last;
    logic [LANES-1:0][1:0]  spread_chosen;
    logic [6:0]             highest;
    logic [6:0]             lowest;

    logic [6:0]             best_score;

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

    assign anchor_lane = anchor[4:2];
    assign anchor_eye  = anchor[1:0];

    logic [LANES-1:0][1:0]  nearest_next;
    logic [LANES-1:0][6:0]  nearest_centre_next;

    // A lane's eyes lie in scan order, so their distances to the target fall
    // and then rise. The nearest is the count of neighbour pairs whose
    // midpoint lies below the target, and a tie keeps the earlier eye.
    always_comb begin
        for (int l = 0; l < LANES; l++) begin
            logic [2:0] closer;

            for (int k = 0; k < 3; k++)
                closer[k] = (3'(k + 1) < eyes_count[l])
                            && (8'(eyes_centre[l][k]) + 8'(eyes_centre[l][k + 1]) < {target, 1'b0});
            nearest_next[l]        = closer[2] ? 2'd3 : closer[1] ? 2'd2 : closer[0] ? 2'd1 : 2'd0;
            nearest_centre_next[l] = eyes_centre[l][nearest_next[l]];
        end
    end

    logic [6:0] highest_next;
    logic [6:0] lowest_next;

    abidqs_lane_extreme #(.LANES(LANES), .WIDTH(7), .LARGEST(1'b1)) highest_centre (
        .valid   ({LANES{1'b1}}),
        .value   (nearest_centre),
        .extreme (highest_next)
    );

    abidqs_lane_extreme #(.LANES(LANES), .WIDTH(7), .LARGEST(1'b0)) lowest_centre (
        .valid   ({LANES{1'b1}}),
        .value   (nearest_centre),
        .extreme (lowest_next)
    );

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
            nearest_centre <= '0;
            spread_valid   <= 1'b0;
            spread_exists  <= 1'b0;
            spread_last    <= 1'b0;
            spread_chosen  <= '0;
            highest        <= '0;
            lowest         <= '0;
            best_score     <= '1;
            set_found      <= 1'b0;
            done           <= 1'b0;
            eye_start      <= '0;
            eye_end        <= '0;
        end else begin
            if (start) begin
                anchor     <= '0;
                anchor_run <= 1'b1;
                set_found  <= 1'b0;
                best_score <= '1;
                done       <= 1'b0;
            end else if (anchor_run) begin
                anchor <= anchor + 6'd1;
                if (anchor == 6'(ANCHORS - 1)) anchor_run <= 1'b0;
            end

            target_valid  <= anchor_run && !start;
            target_exists <= ({1'b0, anchor_eye} < eyes_count[anchor_lane]);
            target_last   <= (anchor == 6'(ANCHORS - 1));
            target        <= eyes_centre[anchor_lane][anchor_eye];

            nearest_valid  <= target_valid;
            nearest_exists <= target_exists;
            nearest_last   <= target_last;
            nearest        <= nearest_next;
            nearest_centre <= nearest_centre_next;

            spread_valid  <= nearest_valid;
            spread_exists <= nearest_exists;
            spread_last   <= nearest_last;
            spread_chosen <= nearest;
            highest       <= highest_next;
            lowest        <= lowest_next;

            if (spread_valid) begin
                if (set_qualifies && (!set_found || set_score < best_score)) begin
                    set_found  <= 1'b1;
                    best_score <= set_score;
                    for (int l = 0; l < LANES; l++) begin
                        eye_start[l] <= eyes_start[l][spread_chosen[l]];
                        eye_end[l]   <= 6'(eyes_centre[l][spread_chosen[l]] - 7'(eyes_start[l][spread_chosen[l]]));
                    end
                end
                if (spread_last) done <= 1'b1;
            end
        end
    end

    // ========================================================================
    // Extent of the chosen set
    // ========================================================================

    abidqs_lane_extreme #(.LANES(LANES), .WIDTH(6), .LARGEST(1'b0)) earliest_start (
        .valid   ({LANES{1'b1}}),
        .value   (eye_start),
        .extreme (start_earliest)
    );

    abidqs_lane_extreme #(.LANES(LANES), .WIDTH(6), .LARGEST(1'b1)) latest_start (
        .valid   ({LANES{1'b1}}),
        .value   (eye_start),
        .extreme (start_latest)
    );

    abidqs_lane_extreme #(.LANES(LANES), .WIDTH(6), .LARGEST(1'b0)) earliest_end (
        .valid   ({LANES{1'b1}}),
        .value   (eye_end),
        .extreme (end_earliest)
    );

    abidqs_lane_extreme #(.LANES(LANES), .WIDTH(6), .LARGEST(1'b1)) latest_end (
        .valid   ({LANES{1'b1}}),
        .value   (eye_end),
        .extreme (end_latest)
    );

endmodule
