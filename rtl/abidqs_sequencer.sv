// ============================================================================
// abidqs_sequencer.sv : training steps, read pacing, codes, idle control
// ============================================================================

module abidqs_sequencer #(
    parameter int          LANES  = 8,
    parameter logic [15:0] MARKER = 16'h11ED
) (
    input  logic                   clk,
    input  logic                   rst_n,

    // Commands and settings
    input  logic                   start_training,
    input  logic                   read_command,
    input  logic                   idle_request,
    input  logic                   half,
    input  logic [5:0]             scan_code,
    input  logic [5:0]             trim_margin,
    input  logic [4:0]             fine_per_coarse,
    input  logic [3:1][7:0]        coarse_weight,
    input  logic [5:0]             deskew_per_fine,

    // Code writes from the register port
    input  logic [7:0]             reg_addr,
    input  logic [13:0]            reg_wdata,
    input  logic                   reg_we,

    // Measurements
    output logic                   read_req,
    input  logic                   apply,
    input  logic                   settled,
    input  logic                   result_valid,
    input  logic [LANES-1:0]       result_pass,
    input  logic [4:0]             result_bytes,
    input  logic [LANES-1:0][31:0] result_capture,
    output logic                   full_check,
    output logic                   marker_check,

    // Codes
    output logic [LANES-1:0][5:0]  trip_rise,
    output logic [LANES-1:0][5:0]  trip_fall,
    output logic [LANES-1:0][4:0]  deskew,
    output logic [LANES-1:0][3:0]  slip,
    output logic [3:0]             coarse,
    output logic [3:0]             fine,
    output logic [5:0]             gate_position,

    // Status
    output logic                   en,
    output logic                   idle,
    output logic                   training,
    output logic                   train_done,
    output logic                   train_fail,
    output logic [7:0]             fail_flags,
    output logic [3:0]             fail_step,
    output logic [LANES-1:0]       lane_fail,
    output logic [LANES-1:0]       trim_fail_rise,
    output logic [LANES-1:0]       trim_fail_fall,
    output logic [4:0]             latency,
    output logic [15:0]            train_cycles
);

    // ========================================================================
    // Constants
    // ========================================================================

    localparam int         READ_PERIOD     = 12;
    localparam int         SETTLE_CYCLES   = 100;
    localparam logic [4:0] FRAME_BYTES     = 5'd17;
    localparam logic [5:0] GATE_FIRST      = 6'd56;
    localparam logic [5:0] GATE_LAST       = 6'd16;
    localparam logic [5:0] GATE_STRIDE     = 6'd3;
    localparam logic [3:0] SLIP_DEFAULT    = 4'd8;
    localparam logic [7:0] COARSE_READS    = 8'd16;
    localparam logic [7:0] TRIM_READS      = 8'd32;
    localparam logic [7:0] REFINE_READS    = 8'd12;
    localparam logic [7:0] EYE_READS       = 8'd64;
    localparam logic [7:0] EDGE_GUARD      = 8'd2;

    localparam logic [3:0] STEP_SETTLE = 4'd1;
    localparam logic [3:0] STEP_GATE   = 4'd2;
    localparam logic [3:0] STEP_COARSE = 4'd3;
    localparam logic [3:0] STEP_TRIM   = 4'd4;
    localparam logic [3:0] STEP_EYE    = 4'd5;
    localparam logic [3:0] STEP_DESKEW = 4'd6;
    localparam logic [3:0] STEP_ALIGN  = 4'd7;
    localparam logic [3:0] STEP_FINAL  = 4'd8;
    localparam logic [3:0] STEP_DONE   = 4'd9;
    localparam logic [3:0] STEP_FAIL   = 4'd10;

    localparam int FAIL_GATE    = 0;
    localparam int FAIL_COARSE  = 1;
    localparam int FAIL_TRIM    = 2;
    localparam int FAIL_EYE     = 3;
    localparam int FAIL_DESKEW  = 4;
    localparam int FAIL_ALIGN   = 5;
    localparam int FAIL_CHECK   = 6;
    localparam int FAIL_TIMEOUT = 7;

    function automatic logic [15:0] step_limit(input logic [3:0] step_code);
        case (step_code)
            STEP_GATE:   step_limit = 16'd1400;
            STEP_COARSE: step_limit = 16'd1000;
            STEP_TRIM:   step_limit = 16'd2000;
            STEP_EYE:    step_limit = 16'd3000;
            STEP_DESKEW: step_limit = 16'd1000;
            STEP_ALIGN:  step_limit = 16'd300;
            STEP_FINAL:  step_limit = 16'd200;
            default:     step_limit = 16'hFFFF;
        endcase
    endfunction

    // ========================================================================
    // State
    // ========================================================================

    logic [3:0]  step;
    logic [3:0]  phase;
    logic [15:0] step_timer;

    // Read batches
    logic        batch_run;
    logic        batch_serial;
    logic [7:0]  batch_size;
    logic [7:0]  issued;
    logic [7:0]  code_index;
    logic [7:0]  result_index;
    logic [3:0]  pace;
    logic        issue_now;
    logic        mission_read;

    // Strobe positions in fine steps
    logic [7:0]  apply_position;
    logic [7:0]  result_position;

    // Gate training
    logic [5:0]  gate_trial;
    logic [5:0]  gate_pass;
    logic [5:0]  gate_first_pass;
    logic        last_pass;

    // Coarse scan
    logic [1:0]             scan_try;
    logic [5:0]             scan_trial;
    logic [5:0]             scan_used;
    logic [63:0]            map [LANES];
    logic [3:0]             best_lanes;
    logic [5:0]             best_code;
    logic [3:0]             best_tap;
    logic [7:0]             trim_position;
    logic [LANES-1:0][4:0]  trim_deskew;

    // Trim
    logic                     side;
    logic [5:0]               refine_map [LANES];
    logic [LANES-1:0][5:0]    coarse_low;
    logic [LANES-1:0][5:0]    coarse_high;
    logic [5:0]               window_low [2][LANES];
    logic [5:0]               window_high [2][LANES];
    logic [LANES-1:0]         side_fail [2];
    logic [LANES-1:0][5:0]    trim_rise;
    logic [LANES-1:0][5:0]    trim_fall;

    // Eye scan
    logic [6:0]             ui_half_samples;
    logic [5:0]             anchor;
    logic                   set_found;
    logic [6:0]             best_score;
    logic [LANES-1:0][5:0]  eye_start;
    logic [LANES-1:0][5:0]  eye_end;
    logic [5:0]             region_first;
    logic [5:0]             region_last;
    logic [LANES-1:0][7:0]  edge_fail;
    logic [LANES-1:0]       edge_seen;
    logic [LANES-1:0][7:0]  eye_left;
    logic [LANES-1:0][7:0]  eye_right;
    logic [7:0]             strobe_right;
    logic [7:0]             strobe_centre;
    logic [7:0]             strobe_position;
    logic [3:0]             strobe_coarse;
    logic [3:0]             strobe_fine;

    // Deskew search
    logic [2:0]             search_bit;
    logic [LANES-1:0][5:0]  search_count;
    logic [LANES-1:0][4:0]  deskew_left;
    logic [LANES-1:0][4:0]  deskew_code;

    // Word alignment
    logic [4:0]             align_slip;
    logic [LANES-1:0][3:0]  slip_found;
    logic [LANES-1:0][1:0]  match_count;
    logic [LANES-1:0][3:0]  slip_code;

    // Idle
    logic        idle_exit_wait;
    logic [4:0]  en_timer;

    // ========================================================================
    // Strobe position scale
    // ========================================================================

    // The binary weights of the coarse taps are not exactly 1:2:4:8, so each
    // coarse bit has its own weight in fine steps. One count for every tap
    // would put taps 7 and 8 out of order.
    logic [15:0][7:0] tap_position;
    logic [7:0]       last_position;
    logic [7:0]       eye_stride;
    logic [7:0]       eye_samples;

    always_comb begin
        for (int c = 0; c < 16; c++)
            tap_position[c] = (c[0] ? 8'(fine_per_coarse) : 8'd0)
                              + (c[1] ? coarse_weight[1] : 8'd0)
                              + (c[2] ? coarse_weight[2] : 8'd0)
                              + (c[3] ? coarse_weight[3] : 8'd0);
        last_position = tap_position[15] + 8'd15;

        // Samples about 70 ps apart at both rates, since half speed doubles
        // the steps.
        eye_stride  = half ? (8'(fine_per_coarse) + 8'd2) >> 2 : (8'(fine_per_coarse) + 8'd1) >> 1;
        eye_samples = '0;
        for (int i = 0; i < 64; i++)
            if (10'(i) * 10'(eye_stride) <= 10'(last_position))
                eye_samples = 8'(i + 1);
    end

    // Position to codes, on the latest tap at or below the position
    logic [7:0] convert_position;
    logic [3:0] convert_coarse;
    logic [3:0] convert_fine;

    always_comb begin
        logic [7:0] rest;

        convert_coarse = '0;
        for (int c = 1; c < 16; c++)
            if (tap_position[c] <= convert_position) convert_coarse = 4'(c);
        rest         = convert_position - tap_position[convert_coarse];
        convert_fine = (rest > 8'd15) ? 4'd15 : rest[3:0];
    end

    // ========================================================================
    // Coarse scan analysis
    // ========================================================================

    logic [LANES-1:0] lanes_seen;
    logic [15:0]      common;
    logic [3:0]       lanes_seen_count;
    logic [3:0]       run_best_start;
    logic [4:0]       run_best_length;
    logic [3:0]       common_tap;

    always_comb begin
        logic [3:0] run_start;
        logic [4:0] run_length;

        common           = 16'hFFFF;
        lanes_seen_count = '0;
        for (int l = 0; l < LANES; l++) begin
            lanes_seen[l] = (map[l][15:0] != 16'd0);
            if (lanes_seen[l]) begin
                common           = common & map[l][15:0];
                lanes_seen_count = lanes_seen_count + 4'd1;
            end
        end
        if (lanes_seen == '0) common = 16'd0;

        run_start       = '0;
        run_length      = '0;
        run_best_start  = '0;
        run_best_length = '0;
        for (int t = 0; t < 16; t++) begin
            if (common[t]) begin
                if (run_length == 5'd0) run_start = 4'(t);
                run_length = run_length + 5'd1;
                if (run_length > run_best_length) begin
                    run_best_length = run_length;
                    run_best_start  = run_start;
                end
            end else begin
                run_length = '0;
            end
        end
        common_tap = run_best_start + 4'((run_best_length - 5'd1) >> 1);
    end

    // Each lane's own eye at the scan code is its run of passing taps that
    // holds the common tap. Trim reads every lane at its own centre: the
    // strobe goes to the latest lane's centre, and the deskew of each
    // earlier lane delays its data by the difference, deskew_per_fine
    // sixteenths of a code for each fine step (twice that at half speed,
    // where the fine steps double and the deskew steps do not). A closure
    // narrower than a coarse step can fall between two taps and join a
    // lane's run to its next eye, so no run reaches further from the common
    // tap than the shortest run of any lane is long.
    logic [LANES-1:0][7:0] lane_centre;
    logic [7:0]            align_position;
    logic [LANES-1:0][4:0] align_deskew;
    logic [6:0]            deskew_ratio;

    assign deskew_ratio = half ? {deskew_per_fine, 1'b0} : {1'b0, deskew_per_fine};

    always_comb begin
        logic [LANES-1:0][3:0] run_low;
        logic [LANES-1:0][3:0] run_high;
        logic                  going;
        logic [3:0]            shortest;
        logic [15:0]           scaled;

        shortest = 4'd15;
        for (int l = 0; l < LANES; l++) begin
            run_low[l]  = common_tap;
            run_high[l] = common_tap;
            going       = 1'b1;
            for (int k = 1; k < 16; k++)
                if (going && 4'(k) <= common_tap && map[l][{2'b00, common_tap - 4'(k)}])
                    run_low[l] = common_tap - 4'(k);
                else
                    going = 1'b0;
            going = 1'b1;
            for (int k = 1; k < 16; k++)
                if (going && 5'(common_tap) + 5'(k) <= 5'd15 && map[l][{2'b00, common_tap + 4'(k)}])
                    run_high[l] = common_tap + 4'(k);
                else
                    going = 1'b0;
            if (lanes_seen[l] && run_high[l] - run_low[l] < shortest)
                shortest = run_high[l] - run_low[l];
        end

        align_position = '0;
        for (int l = 0; l < LANES; l++) begin
            if (5'(common_tap) - 5'(run_low[l]) > 5'(shortest) + 5'd1)
                run_low[l] = common_tap - shortest - 4'd1;
            if (5'(run_high[l]) - 5'(common_tap) > 5'(shortest) + 5'd1)
                run_high[l] = common_tap + shortest + 4'd1;
            lane_centre[l] = 8'((9'(tap_position[run_low[l]]) + 9'(tap_position[run_high[l]]) + 9'd1) >> 1);
            if (lanes_seen[l] && lane_centre[l] > align_position) align_position = lane_centre[l];
        end
        for (int l = 0; l < LANES; l++) begin
            scaled = lanes_seen[l] ? (16'(align_position - lane_centre[l]) * 16'(deskew_ratio) + 16'd8) >> 4 : 16'd0;
            align_deskew[l] = (scaled > 16'd31) ? 5'd31 : scaled[4:0];
        end
    end

    // ========================================================================
    // Trim window analysis
    // ========================================================================

    logic [LANES-1:0][5:0] lowest_pass;
    logic [LANES-1:0][5:0] highest_pass;
    logic [LANES-1:0][5:0] refined_low;
    logic [LANES-1:0][5:0] refined_high;

    always_comb begin
        for (int l = 0; l < LANES; l++) begin
            lowest_pass[l]  = '0;
            highest_pass[l] = '0;
            for (int t = 15; t >= 0; t--)
                if (map[l][t]) lowest_pass[l] = 6'(4 * t);
            if (map[l][31:16] != 16'd0)
                for (int t = 15; t >= 0; t--)
                    if (map[l][16 + t]) lowest_pass[l] = 6'(4 * t);
            for (int t = 0; t < 16; t++)
                if (map[l][t]) highest_pass[l] = 6'(4 * t);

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
        end
    end

    // Refine codes below zero are skipped
    logic [LANES-1:0] refine_below;

    always_comb begin
        for (int l = 0; l < LANES; l++)
            refine_below[l] = (result_index[7:1] < 7'd3)
                              && ({2'b0, coarse_low[l]} + {1'b0, result_index[7:1]} < 8'd3);
    end

    // Both trips sit the same distance below the tops of their windows. The
    // distance is the narrower window less the margin kept above its lower
    // edge, trim_margin sixty-fourths of that window.
    logic [LANES-1:0][5:0] trim_rise_next;
    logic [LANES-1:0][5:0] trim_fall_next;

    always_comb begin
        for (int l = 0; l < LANES; l++) begin
            logic [5:0]  width_rise;
            logic [5:0]  width_fall;
            logic [5:0]  width;
            logic [11:0] product;
            logic [5:0]  distance;

            width_rise = window_high[0][l] - window_low[0][l];
            width_fall = window_high[1][l] - window_low[1][l];
            width      = (width_rise < width_fall) ? width_rise : width_fall;
            product    = width * trim_margin + 12'd32;
            distance   = width - 6'(product >> 6);
            trim_rise_next[l] = window_high[0][l] - distance;
            trim_fall_next[l] = window_high[1][l] - distance;
        end
    end

    // ========================================================================
    // Eye list of each lane
    // ========================================================================

    logic [5:0]                 eyes_start [LANES][4];
    logic [5:0]                 eyes_end [LANES][4];
    logic [LANES-1:0][2:0]      eyes_count;
    logic [6:0]                 ui_estimate;
    logic                       ui_valid;

    always_comb begin
        ui_estimate = 7'h7F;
        ui_valid    = 1'b0;
        for (int l = 0; l < LANES; l++) begin
            logic       in_run;
            logic [5:0] run_start;
            logic [1:0] starts;
            logic [5:0] start_first;
            logic [5:0] start_second;
            logic [2:0] found;
            logic       run_ends;

            in_run         = 1'b0;
            run_start      = '0;
            starts         = '0;
            start_first    = '0;
            start_second   = '0;
            found          = '0;
            run_ends       = 1'b0;
            for (int k = 0; k < 4; k++) begin
                eyes_start[l][k] = '0;
                eyes_end[l][k]   = '0;
            end

            for (int t = 0; t < 64; t++) begin
                if (8'(t) < eye_samples) begin
                    if (map[l][t] && !in_run) begin
                        in_run    = 1'b1;
                        run_start = 6'(t);
                        if (t > 0) begin
                            if (starts == 2'd0)      start_first  = 6'(t);
                            else if (starts == 2'd1) start_second = 6'(t);
                            if (starts != 2'd3) starts = starts + 2'd1;
                        end
                    end
                    run_ends = (8'(t + 1) == eye_samples) || (t == 63) || !map[l][(t + 1) % 64];
                    if (in_run && run_ends) begin
                        if (run_start != 6'd0 && 8'(t + 1) != eye_samples && found != 3'd4) begin
                            eyes_start[l][found[1:0]] = run_start;
                            eyes_end[l][found[1:0]]   = 6'(t);
                            found = found + 3'd1;
                        end
                        in_run = 1'b0;
                    end
                end
            end

            eyes_count[l] = found;

            if (starts >= 2'd2) begin
                ui_valid = 1'b1;
                if ({start_second - start_first, 1'b0} < ui_estimate)
                    ui_estimate = {start_second - start_first, 1'b0};
            end
        end
    end

    // ========================================================================
    // One candidate set of eyes
    // ========================================================================

    // The anchor names one lane's eye. Every lane takes its eye nearest to
    // that centre, and the set counts if all centres lie within half a UI.
    logic [2:0]            anchor_lane;
    logic [1:0]            anchor_eye;
    logic                  anchor_exists;
    logic [LANES-1:0][1:0] chosen;
    logic                  set_qualifies;
    logic [6:0]            set_score;

    assign anchor_lane   = anchor[4:2];
    assign anchor_eye    = anchor[1:0];
    assign anchor_exists = ({1'b0, anchor_eye} < eyes_count[anchor_lane]);

    always_comb begin
        logic [6:0] centre;
        logic [6:0] target;
        logic [6:0] distance;
        logic [6:0] best_distance;
        logic [6:0] highest;
        logic [6:0] lowest;
        logic       all_lanes;

        centre        = '0;
        distance      = '0;
        best_distance = '0;
        target    = 7'(eyes_start[anchor_lane][anchor_eye]) + 7'(eyes_end[anchor_lane][anchor_eye]);
        highest   = '0;
        lowest    = 7'h7F;
        all_lanes = 1'b1;

        for (int l = 0; l < LANES; l++) begin
            chosen[l]     = '0;
            best_distance = 7'h7F;
            for (int k = 0; k < 4; k++) begin
                if (3'(k) < eyes_count[l]) begin
                    centre   = 7'(eyes_start[l][k]) + 7'(eyes_end[l][k]);
                    distance = (centre > target) ? centre - target : target - centre;
                    if (distance < best_distance) begin
                        best_distance = distance;
                        chosen[l]     = 2'(k);
                    end
                end
            end
            if (eyes_count[l] == 3'd0) all_lanes = 1'b0;
            centre = 7'(eyes_start[l][chosen[l]]) + 7'(eyes_end[l][chosen[l]]);
            if (centre > highest) highest = centre;
            if (centre < lowest)  lowest  = centre;
        end

        set_qualifies = anchor_exists && all_lanes && ui_valid
                        && (highest - lowest <= (ui_half_samples >> 1));
        set_score     = (highest > (ui_half_samples >> 1))
                        ? highest - (ui_half_samples >> 1)
                        : (ui_half_samples >> 1) - highest;
    end

    // ========================================================================
    // Fine edges of the chosen set
    // ========================================================================

    logic [LANES-1:0][8:0] centre_twice;
    logic [7:0]            left_latest;
    logic [7:0]            right_latest;
    logic [8:0]            centre_spread;
    logic [11:0]           ui_fine;
    logic                  edges_complete;

    always_comb begin
        logic [8:0] highest;
        logic [8:0] lowest;

        highest        = '0;
        lowest         = 9'h1FF;
        left_latest    = '0;
        right_latest   = '0;
        edges_complete = 1'b1;
        for (int l = 0; l < LANES; l++) begin
            centre_twice[l] = {1'b0, eye_left[l]} + {1'b0, eye_right[l]};
            if (eye_right[l] < eye_left[l])  edges_complete = 1'b0;
            if (centre_twice[l] > highest)   highest        = centre_twice[l];
            if (centre_twice[l] < lowest)    lowest         = centre_twice[l];
            if (eye_left[l] > left_latest)   left_latest    = eye_left[l];
            if (eye_right[l] > right_latest) right_latest   = eye_right[l];
        end
        centre_spread = highest - lowest;
        ui_fine       = (12'(ui_half_samples) * 12'(eye_stride)) >> 1;
    end

    // Search positions of the deskew step
    logic [7:0] left_guarded;
    logic [7:0] right_guarded;

    always_comb begin
        left_guarded  = left_latest;
        right_guarded = right_latest;
        if ({1'b0, right_latest} >= {1'b0, left_latest} + 9'(4 * EDGE_GUARD)) begin
            left_guarded  = left_latest + EDGE_GUARD;
            right_guarded = right_latest - EDGE_GUARD;
        end
    end

    logic [5:0]            start_earliest;
    logic [5:0]            start_latest;
    logic [5:0]            end_earliest;
    logic [5:0]            end_latest;
    logic [LANES-1:0][7:0] eye_start_position;
    logic [LANES-1:0][7:0] eye_end_position;

    always_comb begin
        start_earliest = 6'd63;
        start_latest   = '0;
        end_earliest   = 6'd63;
        end_latest     = '0;
        for (int l = 0; l < LANES; l++) begin
            if (eye_start[l] < start_earliest) start_earliest = eye_start[l];
            if (eye_start[l] > start_latest)   start_latest   = eye_start[l];
            if (eye_end[l] < end_earliest)     end_earliest   = eye_end[l];
            if (eye_end[l] > end_latest)       end_latest     = eye_end[l];
            eye_start_position[l] = 8'(eye_start[l] * eye_stride);
            eye_end_position[l]   = 8'(eye_end[l] * eye_stride);
        end
    end

    // First position and read count of a fine region
    logic [7:0] region_start_position;
    logic [7:0] region_reads;

    always_comb begin
        logic [12:0] span;

        region_start_position = 8'(region_first * eye_stride);
        span                  = 13'(region_last - region_first) * 13'(eye_stride) + 13'd1;
        region_reads          = (span > 13'd255) ? 8'd255 : 8'(span);
    end

    logic search_count_zero;

    always_comb begin
        search_count_zero = 1'b0;
        for (int l = 0; l < LANES; l++)
            if (search_count[l] == 6'd0) search_count_zero = 1'b1;
    end

    // Deskew between the two searches. The left search cannot look past the
    // top code, and where the top code passes on some patterns only it ends
    // one below, so a left code of 30 or 31 is only a bound. The lane's left
    // code then lies its slack above its right code: its eye width from the
    // fine scan less the span of the two search positions, in deskew codes.
    logic [LANES-1:0][4:0] deskew_middle;

    always_comb begin
        logic [7:0]  search_span;
        logic [8:0]  width;
        logic [6:0]  middle;
        logic [16:0] slack;
        logic [16:0] estimate;

        search_span = right_guarded - left_guarded;
        for (int l = 0; l < LANES; l++) begin
            middle   = 7'((7'(deskew_left[l]) + 7'(search_count[l]) + 7'd1) >> 1);
            width    = {1'b0, eye_right[l]} - {1'b0, eye_left[l]};
            slack    = '0;
            if (!width[8] && width[7:0] > search_span)
                slack = 17'(width[7:0] - search_span) * 17'(deskew_ratio);
            // middle = right code + half the slack; the slack is in sixteenths
            estimate = 17'(search_count[l]) + ((slack + 17'd16) >> 5);
            if (deskew_left[l] >= 5'd30 && estimate > 17'(middle))
                middle = (estimate > 17'd31) ? 7'd31 : 7'(estimate);
            deskew_middle[l] = (middle > 7'd31) ? 5'd31 : 5'(middle);
        end
    end

    // ========================================================================
    // Trial codes
    // ========================================================================

    logic [LANES-1:0][5:0] trial_rise;
    logic [LANES-1:0][5:0] trial_fall;
    logic [LANES-1:0][4:0] trial_deskew;
    logic [LANES-1:0][3:0] trial_slip;
    logic [3:0]            trial_coarse;
    logic [3:0]            trial_fine;
    logic [5:0]            trial_gate;
    logic [7:0]            trim_code_index;
    logic                  trim_late;

    // Every trim code is read twice. Near the lower edge both reads must pass,
    // because false flips show on some patterns only. Near the upper edge
    // either may pass, and the second read is one coarse step later, because
    // the eye moves later as the overdrive falls. Codes up to the scan code
    // and those below the coarse window are read twice at the lane's centre:
    // a read a coarse step later can leave a narrow eye at the slow corner
    // and would move the lower edge up.
    assign trim_code_index = {1'b0, code_index[7:1]};
    assign trim_late       = code_index[0]
                             && ((phase <= 4'd1) ? ({trim_code_index[4:0], 2'b00} > 7'(scan_used))
                                                 : (trim_code_index >= 8'd3));

    always_comb begin
        for (int l = 0; l < LANES; l++) begin
            logic [6:0] refine_code;

            refine_code     = '0;
            trial_rise[l]   = trim_rise[l];
            trial_fall[l]   = trim_fall[l];
            trial_deskew[l] = deskew_code[l];
            trial_slip[l]   = slip_code[l];

            if (step <= STEP_COARSE) begin
                trial_rise[l] = (step == STEP_COARSE) ? scan_trial : scan_code;
                trial_fall[l] = trial_rise[l];
            end

            if (step == STEP_TRIM) begin
                if (phase <= 4'd1)
                    refine_code = {trim_code_index[4:0], 2'b00};
                else if (trim_code_index < 8'd3)
                    refine_code = {1'b0, coarse_low[l]} - 7'd3 + 7'(trim_code_index);
                else
                    refine_code = {1'b0, coarse_high[l]} - 7'd2 + 7'(trim_code_index);
                if (refine_code[6])
                    refine_code = '0;
                trial_rise[l] = side ? scan_used : refine_code[5:0];
                trial_fall[l] = side ? refine_code[5:0] : scan_used;
            end

            if (step == STEP_TRIM)
                trial_deskew[l] = trim_deskew[l];
            else if (step <= STEP_EYE)
                trial_deskew[l] = '0;
            else if (step == STEP_DESKEW && phase <= 4'd5)
                trial_deskew[l] = 5'(search_count[l] + (6'd1 << search_bit) - 6'd1);

            if (step <= STEP_DESKEW || (step == STEP_ALIGN && phase <= 4'd1))
                trial_slip[l] = (step == STEP_ALIGN) ? 4'd0 : SLIP_DEFAULT;
        end

        convert_position = strobe_position;
        case (step)
            STEP_TRIM: convert_position = trim_position
                                          + (trim_late ? 8'(fine_per_coarse) : 8'd0);
            STEP_EYE:  convert_position = apply_position;
            default: ;
        endcase

        trial_gate   = gate_trial;
        trial_coarse = strobe_coarse;
        trial_fine   = strobe_fine;
        case (step)
            STEP_SETTLE, STEP_GATE: begin
                trial_coarse = '0;
                trial_fine   = '0;
            end
            STEP_COARSE: begin
                trial_coarse = code_index[3:0];
                trial_fine   = '0;
            end
            STEP_TRIM, STEP_EYE, STEP_DESKEW: begin
                trial_coarse = convert_coarse;
                trial_fine   = convert_fine;
            end
            default: ;
        endcase
    end

    // ========================================================================
    // Read issue
    // ========================================================================

    assign issue_now = (pace == 4'd0)
                       && ((batch_run && (issued < batch_size)
                            && (!batch_serial || result_index == issued))
                           || mission_read);

    assign full_check   = (step >= STEP_ALIGN) && !(step == STEP_ALIGN && phase <= 4'd1);
    assign marker_check = full_check;
    assign training     = (step != STEP_DONE) && (step != STEP_FAIL);

    // ========================================================================
    // Sequencer
    // ========================================================================

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step            <= STEP_SETTLE;
            phase           <= '0;
            step_timer      <= '0;
            batch_run       <= 1'b0;
            batch_serial    <= 1'b0;
            batch_size      <= '0;
            issued          <= '0;
            code_index      <= '0;
            result_index    <= '0;
            pace            <= '0;
            read_req        <= 1'b0;
            mission_read    <= 1'b0;
            apply_position  <= '0;
            result_position <= '0;
            gate_trial      <= GATE_FIRST;
            gate_pass       <= '0;
            gate_first_pass <= '0;
            last_pass       <= 1'b0;
            scan_try        <= '0;
            scan_trial      <= '0;
            scan_used       <= '0;
            trim_position   <= '0;
            trim_deskew     <= '0;
            for (int l = 0; l < LANES; l++) begin
                map[l]            <= '0;
                refine_map[l]     <= '0;
                window_low[0][l]  <= '0;
                window_low[1][l]  <= '0;
                window_high[0][l] <= '0;
                window_high[1][l] <= '0;
            end
            best_lanes      <= '0;
            best_code       <= '0;
            best_tap        <= '0;
            side            <= 1'b0;
            coarse_low      <= '0;
            coarse_high     <= '0;
            side_fail[0]    <= '0;
            side_fail[1]    <= '0;
            trim_rise       <= '0;
            trim_fall       <= '0;
            ui_half_samples <= '0;
            anchor          <= '0;
            set_found       <= 1'b0;
            best_score      <= '1;
            eye_start       <= '0;
            eye_end         <= '0;
            region_first    <= '0;
            region_last     <= '0;
            edge_fail       <= '0;
            edge_seen       <= '0;
            eye_left        <= '0;
            eye_right       <= '0;
            strobe_right    <= '0;
            strobe_centre   <= '0;
            strobe_position <= '0;
            strobe_coarse   <= '0;
            strobe_fine     <= '0;
            search_bit      <= '0;
            search_count    <= '0;
            deskew_left     <= '0;
            deskew_code     <= '0;
            align_slip      <= '0;
            slip_found      <= '0;
            match_count     <= '0;
            slip_code       <= {LANES{SLIP_DEFAULT}};
            idle            <= 1'b0;
            idle_exit_wait  <= 1'b0;
            en_timer        <= '0;
            en              <= 1'b0;
            train_done      <= 1'b0;
            train_fail      <= 1'b0;
            fail_flags      <= '0;
            fail_step       <= '0;
            lane_fail       <= '0;
            trim_fail_rise  <= '0;
            trim_fail_fall  <= '0;
            latency         <= '0;
            train_cycles    <= '0;
            trip_rise       <= '0;
            trip_fall       <= '0;
            deskew          <= '0;
            slip            <= {LANES{SLIP_DEFAULT}};
            coarse          <= '0;
            fine            <= '0;
            gate_position   <= GATE_FIRST;
        end else begin

            // ----------------------------------------------------------------
            // Read pacing
            // ----------------------------------------------------------------

            read_req <= issue_now;
            if (issue_now) begin
                if (batch_run) issued <= issued + 8'd1;
                mission_read <= 1'b0;
                pace         <= 4'(READ_PERIOD - 1);
            end else if (pace != 4'd0) begin
                pace <= pace - 4'd1;
            end

            if (apply && batch_run && (code_index + 8'd1 < batch_size)) begin
                code_index     <= code_index + 8'd1;
                apply_position <= apply_position + ((step == STEP_EYE && phase <= 4'd1) ? eye_stride : 8'd1);
            end

            if (result_valid && batch_run) begin
                last_pass       <= (result_bytes == FRAME_BYTES);
                result_index    <= result_index + 8'd1;
                result_position <= result_position + 8'd1;
                if (result_index + 8'd1 == batch_size)
                    batch_run <= 1'b0;
            end

            // ----------------------------------------------------------------
            // Codes
            // ----------------------------------------------------------------

            if (training) begin
                trip_rise     <= trial_rise;
                trip_fall     <= trial_fall;
                deskew        <= trial_deskew;
                slip          <= trial_slip;
                coarse        <= trial_coarse;
                fine          <= trial_fine;
                gate_position <= trial_gate;
            end else if (reg_we) begin
                for (int l = 0; l < LANES; l++) begin
                    if (reg_addr == 8'h10 + 8'(l)) begin
                        trip_rise[l] <= reg_wdata[5:0];
                        trip_fall[l] <= reg_wdata[13:8];
                    end
                    if (reg_addr == 8'h18 + 8'(l)) begin
                        deskew[l] <= reg_wdata[4:0];
                        slip[l]   <= reg_wdata[11:8];
                    end
                end
                if (reg_addr == 8'h0A) gate_position <= reg_wdata[5:0];
                if (reg_addr == 8'h0B) begin
                    coarse <= reg_wdata[3:0];
                    fine   <= reg_wdata[7:4];
                end
            end

            // ----------------------------------------------------------------
            // Training time and step time-out
            // ----------------------------------------------------------------

            if (training && train_cycles != 16'hFFFF)
                train_cycles <= train_cycles + 16'd1;

            step_timer <= step_timer + 16'd1;
            if (training && step_timer >= step_limit(step)) begin
                fail_flags[FAIL_TIMEOUT] <= 1'b1;
                fail_step  <= step;
                train_fail <= 1'b1;
                step       <= STEP_FAIL;
                batch_run  <= 1'b0;
            end

            // ----------------------------------------------------------------
            // Steps
            // ----------------------------------------------------------------

            if (start_training) begin
                step           <= STEP_SETTLE;
                phase          <= '0;
                step_timer     <= '0;
                train_done     <= 1'b0;
                train_fail     <= 1'b0;
                fail_flags     <= '0;
                fail_step      <= '0;
                lane_fail      <= '0;
                trim_fail_rise <= '0;
                trim_fail_fall <= '0;
                train_cycles   <= '0;
                batch_run      <= 1'b0;
                idle           <= 1'b0;
                idle_exit_wait <= 1'b0;
            end else case (step)

            // Reset and bias settling
            STEP_SETTLE: begin
                en <= 1'b1;
                if (step_timer >= 16'(SETTLE_CYCLES - 1)) begin
                    step       <= STEP_GATE;
                    phase      <= '0;
                    step_timer <= '0;
                    gate_trial <= GATE_FIRST;
                end
            end

            // Gate training
            STEP_GATE: begin
                case (phase)
                    4'd0: begin
                        batch_run    <= 1'b1;
                        batch_serial <= 1'b1;
                        batch_size   <= 8'd1;
                        issued       <= '0;
                        code_index   <= '0;
                        result_index <= '0;
                        phase        <= 4'd1;
                    end
                    4'd1: if (!batch_run && settled) begin
                        if (last_pass) begin
                            gate_pass       <= gate_trial;
                            gate_first_pass <= gate_trial;
                            gate_trial      <= gate_trial + 6'd1;
                            phase           <= 4'd2;
                        end else if (gate_trial < GATE_LAST + GATE_STRIDE) begin
                            fail_flags[FAIL_GATE] <= 1'b1;
                            fail_step  <= step;
                            train_fail <= 1'b1;
                            step       <= STEP_FAIL;
                        end else begin
                            gate_trial <= gate_trial - GATE_STRIDE;
                            phase      <= 4'd0;
                        end
                    end
                    4'd2: begin
                        batch_run    <= 1'b1;
                        issued       <= '0;
                        code_index   <= '0;
                        result_index <= '0;
                        phase        <= 4'd3;
                    end
                    4'd3: if (!batch_run && settled) begin
                        if (last_pass && gate_trial < gate_first_pass + GATE_STRIDE - 6'd1) begin
                            gate_pass  <= gate_trial;
                            gate_trial <= gate_trial + 6'd1;
                            phase      <= 4'd2;
                        end else begin
                            if (last_pass) gate_pass <= gate_trial;
                            phase <= 4'd4;
                        end
                    end
                    default: begin
                        // Open two grid steps early
                        gate_trial   <= gate_pass - 6'd2;
                        latency      <= 5'((gate_pass - 6'd3) >> 1);
                        step         <= STEP_COARSE;
                        phase        <= '0;
                        step_timer   <= '0;
                        scan_try     <= '0;
                        scan_trial   <= scan_code;
                        best_lanes   <= '0;
                    end
                endcase
            end

            // Coarse eye scan
            STEP_COARSE: begin
                case (phase)
                    4'd0: begin
                        for (int l = 0; l < LANES; l++) map[l] <= '0;
                        batch_run    <= 1'b1;
                        batch_serial <= 1'b0;
                        batch_size   <= COARSE_READS;
                        issued       <= '0;
                        code_index   <= '0;
                        result_index <= '0;
                        phase        <= 4'd1;
                    end
                    4'd1: begin
                        if (result_valid && batch_run)
                            for (int l = 0; l < LANES; l++)
                                map[l][{2'b0, result_index[3:0]}] <= result_pass[l];
                        if (!batch_run) phase <= 4'd2;
                    end
                    default: begin
                        if (common != 16'd0 && lanes_seen_count > best_lanes) begin
                            best_lanes <= lanes_seen_count;
                            best_code  <= scan_trial;
                            best_tap   <= common_tap;
                        end
                        if (common != 16'd0 && lanes_seen_count == 4'(LANES)) begin
                            scan_used     <= scan_trial;
                            trim_position <= align_position;
                            trim_deskew   <= align_deskew;
                            lane_fail  <= '0;
                            step       <= STEP_TRIM;
                            phase      <= '0;
                            step_timer <= '0;
                            side       <= 1'b0;
                        end else if (scan_try != 2'd2) begin
                            scan_try   <= scan_try + 2'd1;
                            scan_trial <= (scan_try == 2'd0)
                                          ? (scan_code >> 1)
                                          : ((7'(scan_code) + 7'(scan_code >> 1) > 7'd63)
                                             ? 6'd63 : scan_code + (scan_code >> 1));
                            phase      <= '0;
                        end else if (best_lanes != 4'd0 || (common != 16'd0)) begin
                            // Carry on with the lanes that did see an eye so
                            // that trim reports the others.
                            scan_used  <= (common != 16'd0 && lanes_seen_count > best_lanes)
                                          ? scan_trial : best_code;
                            // No alignment for a scan that failed some lanes
                            trim_position <= (common != 16'd0 && lanes_seen_count > best_lanes)
                                             ? tap_position[common_tap] : tap_position[best_tap];
                            trim_deskew   <= '0;
                            lane_fail  <= ~lanes_seen;
                            step       <= STEP_TRIM;
                            phase      <= '0;
                            step_timer <= '0;
                            side       <= 1'b0;
                        end else begin
                            fail_flags[FAIL_COARSE] <= 1'b1;
                            lane_fail  <= ~lanes_seen;
                            fail_step  <= step;
                            train_fail <= 1'b1;
                            step       <= STEP_FAIL;
                        end
                    end
                endcase
            end

            // Two-sided trim
            STEP_TRIM: begin
                case (phase)
                    4'd0: begin
                        for (int l = 0; l < LANES; l++) map[l] <= '0;
                        batch_run    <= 1'b1;
                        batch_serial <= 1'b0;
                        batch_size   <= TRIM_READS;
                        issued       <= '0;
                        code_index   <= '0;
                        result_index <= '0;
                        phase        <= 4'd1;
                    end
                    4'd1: begin
                        // Bits 15-0 hold the codes that passed at either
                        // position, bits 31-16 those that passed at both.
                        if (result_valid && batch_run)
                            for (int l = 0; l < LANES; l++) begin
                                map[l][{2'b00, result_index[4:1]}] <= result_pass[l]
                                    | (result_index[0] && map[l][{2'b00, result_index[4:1]}]);
                                map[l][{2'b01, result_index[4:1]}] <= result_pass[l]
                                    & (!result_index[0] || map[l][{2'b01, result_index[4:1]}]);
                            end
                        if (!batch_run) begin
                            coarse_low   <= lowest_pass;
                            coarse_high  <= highest_pass;
                            for (int l = 0; l < LANES; l++) refine_map[l] <= '0;
                            batch_run    <= 1'b1;
                            batch_size   <= REFINE_READS;
                            issued       <= '0;
                            code_index   <= '0;
                            result_index <= '0;
                            phase        <= 4'd2;
                        end
                    end
                    4'd2: begin
                        if (result_valid && batch_run)
                            for (int l = 0; l < LANES; l++)
                                if (!result_index[0])
                                    refine_map[l][result_index[3:1]] <= result_pass[l] && !refine_below[l];
                                else if (result_index[3:1] < 3'd3)
                                    refine_map[l][result_index[3:1]] <= refine_map[l][result_index[3:1]]
                                                                        && result_pass[l];
                                else
                                    refine_map[l][result_index[3:1]] <= refine_map[l][result_index[3:1]]
                                                                        || result_pass[l];
                        if (!batch_run) phase <= 4'd3;
                    end
                    default: begin
                        for (int l = 0; l < LANES; l++) begin
                            window_low[side][l]  <= refined_low[l];
                            window_high[side][l] <= refined_high[l];
                            side_fail[side][l]   <= (map[l][15:0] == 16'd0);
                        end
                        if (!side) begin
                            side  <= 1'b1;
                            phase <= '0;
                        end else begin
                            phase <= 4'd4;
                            if (phase == 4'd4) begin
                                trim_fail_rise <= side_fail[0];
                                trim_fail_fall <= side_fail[1];
                                if ((side_fail[0] | side_fail[1]) != '0) begin
                                    fail_flags[FAIL_TRIM] <= 1'b1;
                                    lane_fail  <= side_fail[0] | side_fail[1];
                                    fail_step  <= step;
                                    train_fail <= 1'b1;
                                    step       <= STEP_FAIL;
                                end else begin
                                    trim_rise  <= trim_rise_next;
                                    trim_fall  <= trim_fall_next;
                                    step       <= STEP_EYE;
                                    phase      <= '0;
                                    step_timer <= '0;
                                end
                            end
                        end
                    end
                endcase
            end

            // Strobe eye scan
            STEP_EYE: begin
                case (phase)
                    4'd0: begin
                        for (int l = 0; l < LANES; l++) map[l] <= '0;
                        apply_position <= '0;
                        batch_run      <= 1'b1;
                        batch_serial   <= 1'b0;
                        batch_size     <= (eye_samples < EYE_READS) ? eye_samples : EYE_READS;
                        issued         <= '0;
                        code_index     <= '0;
                        result_index   <= '0;
                        phase          <= 4'd1;
                    end
                    4'd1: begin
                        if (result_valid && batch_run)
                            for (int l = 0; l < LANES; l++)
                                map[l][result_index[5:0]] <= result_pass[l];
                        if (!batch_run) begin
                            anchor     <= '0;
                            set_found  <= 1'b0;
                            best_score <= '1;
                            phase      <= 4'd2;
                        end
                    end
                    4'd2: begin
                        ui_half_samples <= ui_estimate;
                        phase           <= 4'd3;
                    end
                    4'd3: begin
                        if (set_qualifies && (!set_found || set_score < best_score)) begin
                            set_found  <= 1'b1;
                            best_score <= set_score;
                            for (int l = 0; l < LANES; l++) begin
                                eye_start[l] <= eyes_start[l][chosen[l]];
                                eye_end[l]   <= eyes_end[l][chosen[l]];
                            end
                        end
                        anchor <= anchor + 6'd1;
                        if (anchor == 6'(4 * LANES - 1)) phase <= 4'd4;
                    end
                    4'd4: begin
                        if (!set_found) begin
                            fail_flags[FAIL_EYE] <= 1'b1;
                            for (int l = 0; l < LANES; l++)
                                lane_fail[l] <= (eyes_count[l] == 3'd0);
                            fail_step  <= step;
                            train_fail <= 1'b1;
                            step       <= STEP_FAIL;
                        end else begin
                            // Each region reaches one sample further into
                            // the closure than the scan saw it fail, because
                            // a read near an edge fails only on some patterns.
                            region_first <= (start_earliest > 6'd2) ? start_earliest - 6'd2 : 6'd0;
                            region_last  <= start_latest;
                            phase        <= 4'd5;
                        end
                    end
                    4'd5, 4'd8: begin
                        // Fine region, one read a fine step
                        edge_seen       <= '0;
                        edge_fail       <= '0;
                        apply_position  <= region_start_position;
                        result_position <= region_start_position;
                        batch_run       <= 1'b1;
                        batch_serial    <= 1'b0;
                        batch_size      <= region_reads;
                        issued          <= '0;
                        code_index      <= '0;
                        result_index    <= '0;
                        phase           <= phase + 4'd1;
                    end
                    4'd6: begin
                        if (result_valid && batch_run)
                            for (int l = 0; l < LANES; l++)
                                if (!result_pass[l] && result_position <= eye_start_position[l]) begin
                                    edge_fail[l] <= result_position;
                                    edge_seen[l] <= 1'b1;
                                end
                        if (!batch_run) phase <= 4'd7;
                    end
                    4'd7: begin
                        for (int l = 0; l < LANES; l++)
                            eye_left[l] <= edge_fail[l] + 8'd1;
                        if (edge_seen != {LANES{1'b1}}) begin
                            fail_flags[FAIL_EYE] <= 1'b1;
                            lane_fail  <= ~edge_seen;
                            fail_step  <= step;
                            train_fail <= 1'b1;
                            step       <= STEP_FAIL;
                        end else begin
                            region_first <= end_earliest;
                            region_last  <= (8'(end_latest) + 8'd2 < eye_samples) ? end_latest + 6'd2
                                            : 6'(eye_samples - 8'd1);
                            phase        <= 4'd8;
                        end
                    end
                    4'd9: begin
                        if (result_valid && batch_run)
                            for (int l = 0; l < LANES; l++)
                                if (!result_pass[l] && !edge_seen[l]
                                    && result_position >= eye_end_position[l]) begin
                                    edge_fail[l] <= result_position;
                                    edge_seen[l] <= 1'b1;
                                end
                        if (!batch_run) phase <= 4'd10;
                    end
                    4'd10: begin
                        for (int l = 0; l < LANES; l++)
                            eye_right[l] <= edge_fail[l] - 8'd1;
                        if (edge_seen != {LANES{1'b1}}) begin
                            fail_flags[FAIL_EYE] <= 1'b1;
                            lane_fail  <= ~edge_seen;
                            fail_step  <= step;
                            train_fail <= 1'b1;
                            step       <= STEP_FAIL;
                        end else begin
                            phase <= 4'd11;
                        end
                    end
                    default: begin
                        if (!edges_complete || 12'(centre_spread) > ui_fine) begin
                            fail_flags[FAIL_EYE] <= 1'b1;
                            fail_step  <= step;
                            train_fail <= 1'b1;
                            step       <= STEP_FAIL;
                        end else begin
                            // Deskew only adds delay, so every lane is
                            // brought to the latest left and right edges.
                            // The searches stay EDGE_GUARD fine steps inside
                            // them, because the lane that set an edge passes
                            // there only on some patterns.
                            strobe_right    <= right_guarded;
                            strobe_centre   <= 8'((9'(left_latest) + 9'(right_latest)) >> 1);
                            strobe_position <= left_guarded;
                            step            <= STEP_DESKEW;
                            phase           <= '0;
                            step_timer      <= '0;
                        end
                    end
                endcase
            end

            // Per-bit deskew
            STEP_DESKEW: begin
                case (phase)
                    4'd0, 4'd3: begin
                        search_bit   <= 3'd4;
                        search_count <= '0;
                        phase        <= phase + 4'd1;
                    end
                    4'd1, 4'd4: begin
                        batch_run    <= 1'b1;
                        batch_serial <= 1'b1;
                        batch_size   <= 8'd1;
                        issued       <= '0;
                        code_index   <= '0;
                        result_index <= '0;
                        phase        <= phase + 4'd1;
                    end
                    4'd2, 4'd5: begin
                        if (result_valid && batch_run)
                            for (int l = 0; l < LANES; l++)
                                if (result_pass[l] == (phase == 4'd2))
                                    search_count[l] <= search_count[l] + (6'd1 << search_bit);
                        if (!batch_run) begin
                            if (search_bit != 3'd0) begin
                                search_bit <= search_bit - 3'd1;
                                phase      <= phase - 4'd1;
                            end else if (phase == 4'd2) begin
                                for (int l = 0; l < LANES; l++) begin
                                    deskew_left[l] <= (search_count[l] == 6'd0) ? 5'd0
                                                      : 5'(search_count[l] - 6'd1);
                                    lane_fail[l]   <= (search_count[l] == 6'd0);
                                end
                                if (search_count_zero) begin
                                    fail_flags[FAIL_DESKEW] <= 1'b1;
                                    fail_step  <= step;
                                    train_fail <= 1'b1;
                                    step       <= STEP_FAIL;
                                end
                                strobe_position <= strobe_right;
                                phase           <= 4'd3;
                            end else begin
                                for (int l = 0; l < LANES; l++)
                                    deskew_code[l] <= deskew_middle[l];
                                strobe_position <= strobe_centre;
                                phase           <= 4'd6;
                            end
                        end
                    end
                    default: begin
                        strobe_coarse <= convert_coarse;
                        strobe_fine   <= convert_fine;
                        step          <= STEP_ALIGN;
                        phase         <= '0;
                        step_timer    <= '0;
                    end
                endcase
            end

            // Word alignment on the marker
            STEP_ALIGN: begin
                case (phase)
                    4'd0, 4'd3: begin
                        batch_run    <= 1'b1;
                        batch_serial <= 1'b1;
                        batch_size   <= 8'd1;
                        issued       <= '0;
                        code_index   <= '0;
                        result_index <= '0;
                        phase        <= phase + 4'd1;
                    end
                    4'd1: if (!batch_run) begin
                        align_slip  <= '0;
                        match_count <= '0;
                        slip_found  <= '0;
                        phase       <= 4'd2;
                    end
                    4'd2: begin
                        if (align_slip == 5'd16) begin
                            for (int l = 0; l < LANES; l++)
                                lane_fail[l] <= (match_count[l] != 2'd1) || (slip_found[l] > SLIP_DEFAULT);
                            for (int l = 0; l < LANES; l++)
                                slip_code[l] <= slip_found[l];
                            phase <= 4'd3;
                        end else begin
                            for (int l = 0; l < LANES; l++)
                                if (16'(result_capture[l] >> align_slip) == MARKER) begin
                                    if (match_count[l] == 2'd0) slip_found[l] <= align_slip[3:0];
                                    if (match_count[l] != 2'd3) match_count[l] <= match_count[l] + 2'd1;
                                end
                            align_slip <= align_slip + 5'd1;
                        end
                    end
                    4'd4: if (!batch_run) phase <= 4'd5;
                    default: begin
                        if (lane_fail != '0 || result_pass != {LANES{1'b1}}) begin
                            fail_flags[FAIL_ALIGN] <= 1'b1;
                            lane_fail  <= lane_fail | ~result_pass;
                            fail_step  <= step;
                            train_fail <= 1'b1;
                            step       <= STEP_FAIL;
                        end else begin
                            step       <= STEP_FINAL;
                            phase      <= '0;
                            step_timer <= '0;
                        end
                    end
                endcase
            end

            // Final check
            STEP_FINAL: begin
                case (phase)
                    4'd0: begin
                        batch_run    <= 1'b1;
                        batch_serial <= 1'b1;
                        batch_size   <= 8'd1;
                        issued       <= '0;
                        code_index   <= '0;
                        result_index <= '0;
                        phase        <= 4'd1;
                    end
                    4'd1: if (!batch_run) phase <= 4'd2;
                    default: begin
                        if (result_pass != {LANES{1'b1}}) begin
                            fail_flags[FAIL_CHECK] <= 1'b1;
                            lane_fail  <= ~result_pass;
                            fail_step  <= step;
                            train_fail <= 1'b1;
                            step       <= STEP_FAIL;
                        end else begin
                            train_done <= 1'b1;
                            step       <= STEP_DONE;
                        end
                    end
                endcase
            end

            // Mission mode and idle
            default: begin
                if (idle) begin
                    en <= 1'b0;
                    if (!idle_request) begin
                        // The exit read goes out while still idle, and the
                        // bias comes up during its latency.
                        idle           <= 1'b0;
                        idle_exit_wait <= 1'b1;
                        mission_read   <= 1'b1;
                        en_timer       <= (latency > 5'd5) ? latency - 5'd5 : 5'd0;
                    end
                end else if (idle_exit_wait) begin
                    if (en_timer == 5'd0) begin
                        en             <= 1'b1;
                        idle_exit_wait <= 1'b0;
                    end else begin
                        en_timer <= en_timer - 5'd1;
                    end
                end else if (idle_request) begin
                    idle <= 1'b1;
                    en   <= 1'b0;
                end else if (read_command) begin
                    mission_read <= 1'b1;
                end
            end
            endcase
        end
    end

endmodule
