// ============================================================================
// abidqs_coarse_scan.sv : coarse eye scan folded tap by tap
// ============================================================================

module abidqs_coarse_scan #(
    parameter int LANES = 8
) (
    input  logic                   clk,
    input  logic                   rst_n,

    // Scan results in tap order
    input  logic                   clear,
    input  logic                   take,
    input  logic [3:0]             tap,
    input  logic [LANES-1:0]       pass,
    input  logic                   analyse,

    input  logic [15:0][7:0]       tap_position,
    input  logic [6:0]             deskew_ratio,

    // Outcome
    output logic                   done,
    output logic [LANES-1:0]       lanes_seen,
    output logic [3:0]             seen_count,
    output logic                   common_found,
    output logic [3:0]             common_tap,
    output logic [7:0]             align_position,
    output logic [LANES-1:0][4:0]  align_deskew
);

    localparam logic [2:0] STATE_FOLD     = 3'd0;
    localparam logic [2:0] STATE_WALK     = 3'd1;
    localparam logic [2:0] STATE_SHORTEST = 3'd2;
    localparam logic [2:0] STATE_CENTRE   = 3'd3;
    localparam logic [2:0] STATE_DESKEW   = 3'd4;
    localparam logic [2:0] STATE_DONE     = 3'd5;

    logic [2:0]  state;
    logic [3:0]  walk_tap;
    logic [2:0]  lane_index;

    // ========================================================================
    // Maps and the byte's common run
    // ========================================================================

    logic [15:0]            map [LANES];
    logic [3:0]             run_start;
    logic [4:0]             run_length;
    logic [3:0]             best_start;
    logic [4:0]             best_length;

    // A tap is common when every lane passes it. Once the scan is over and
    // some lane never passed, the walk counts a tap common when every lane
    // that did pass somewhere passes it. The taps arrive in order, so each
    // map is a shift register, and the walk shifts it on to read bit 0. The
    // walk is the map's last use, so what it shifts in does not matter.
    logic       fold_now;
    logic [3:0] fold_tap;
    logic       fold_common;
    logic       extends_best;

    always_comb begin
        fold_now    = take && state == STATE_FOLD;
        fold_tap    = tap;
        fold_common = &pass;
        if (state == STATE_WALK) begin
            fold_now    = 1'b1;
            fold_tap    = walk_tap;
            fold_common = (lanes_seen != '0);
            for (int l = 0; l < LANES; l++)
                if (lanes_seen[l] && !map[l][0]) fold_common = 1'b0;
        end
    end

    assign extends_best = fold_common && (run_length + 5'd1 > best_length);
    assign common_found = (best_length != 5'd0);
    assign common_tap   = best_start + 4'((best_length - 5'd1) >> 1);

    always_comb begin
        seen_count = '0;
        for (int l = 0; l < LANES; l++)
            seen_count = seen_count + {3'd0, lanes_seen[l]};
    end

    // ========================================================================
    // Each lane's run around the common run
    // ========================================================================

    // Every lane passes the whole of the best common run, so its own run
    // starts where its current run started when the best run last grew, and
    // ends where it first fails after that.
    logic [LANES-1:0]       lane_in_run;
    logic [LANES-1:0][3:0]  lane_start;
    logic [LANES-1:0][3:0]  run_low;
    logic [LANES-1:0][3:0]  run_high;
    logic [LANES-1:0]       run_open;

    // ========================================================================
    // Lane centres and alignment, one lane a cycle
    // ========================================================================

    // A closure narrower than a coarse step can fall between two taps and
    // join a lane's run to its next eye, so no run reaches further from the
    // common tap than the shortest run of any lane is long.
    logic [3:0]             shortest;
    logic [3:0]             shortest_next;
    logic [3:0]             low_tap;
    logic [3:0]             high_tap;
    logic [7:0]             centre_next;
    logic [7:0]             centre;
    logic [7:0]             difference;
    logic [14:0]            product;
    logic [2:0]             centre_lane;
    logic [2:0]             difference_lane;
    logic [2:0]             product_lane;
    logic                   issuing;
    logic                   centre_valid;
    logic                   difference_valid;
    logic                   product_valid;
    logic [15:0]            scaled;

    logic [LANES-1:0][3:0]  run_width;

    always_comb
        for (int l = 0; l < LANES; l++)
            run_width[l] = run_high[l] - run_low[l];

    abidqs_lane_extreme #(.LANES(LANES), .WIDTH(4), .LARGEST(1'b0)) shortest_run (
        .valid   (lanes_seen),
        .value   (run_width),
        .extreme (shortest_next)
    );

    always_comb begin
        low_tap  = run_low[lane_index];
        high_tap = run_high[lane_index];
        if (5'(common_tap) - 5'(low_tap) > 5'(shortest) + 5'd1)
            low_tap = common_tap - shortest - 4'd1;
        if (5'(high_tap) - 5'(common_tap) > 5'(shortest) + 5'd1)
            high_tap = common_tap + shortest + 4'd1;
        centre_next = 8'((9'(tap_position[low_tap]) + 9'(tap_position[high_tap]) + 9'd1) >> 1);
    end

    // Each earlier lane's data is delayed by deskew_ratio sixteenths of a
    // deskew code for each fine step.
    assign scaled = (16'(product) + 16'd8) >> 4;

    // ========================================================================
    // Registers
    // ========================================================================

    // Maps, lane runs and deskews have no reset, because each is written
    // before it is read: a map by the 16 taps of its scan, a run start when
    // its lane starts to pass, every lane's run when the common run first
    // grows, and the deskews before the scan reports that it is done.
    always_ff @(posedge clk) begin
        if (product_valid)
            align_deskew[product_lane] <= !lanes_seen[product_lane] ? 5'd0
                                          : (scaled > 16'd31) ? 5'd31 : scaled[4:0];

        if (fold_now)
            for (int l = 0; l < LANES; l++) map[l] <= {pass[l], map[l][15:1]};

        if (take && state == STATE_FOLD)
            for (int l = 0; l < LANES; l++) begin
                if (pass[l] && !lane_in_run[l]) lane_start[l] <= tap;
                if (extends_best) begin
                    run_low[l]  <= lane_in_run[l] ? lane_start[l] : tap;
                    run_high[l] <= tap;
                end else if (run_open[l] && pass[l]) begin
                    run_high[l] <= tap;
                end
            end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state            <= STATE_DONE;
            done             <= 1'b0;
            walk_tap         <= '0;
            lane_index       <= '0;
            lanes_seen       <= '0;
            run_start        <= '0;
            run_length       <= '0;
            best_start       <= '0;
            best_length      <= '0;
            lane_in_run      <= '0;
            run_open         <= '0;
            shortest         <= '0;
            centre           <= '0;
            difference       <= '0;
            product          <= '0;
            centre_lane      <= '0;
            difference_lane  <= '0;
            product_lane     <= '0;
            issuing          <= 1'b0;
            centre_valid     <= 1'b0;
            difference_valid <= 1'b0;
            product_valid    <= 1'b0;
            align_position   <= '0;
        end else begin

            // Common run
            if (fold_now) begin
                if (fold_common) begin
                    if (run_length == 5'd0) run_start <= fold_tap;
                    run_length <= run_length + 5'd1;
                    if (extends_best) begin
                        best_length <= run_length + 5'd1;
                        best_start  <= (run_length == 5'd0) ? fold_tap : run_start;
                    end
                end else begin
                    run_length <= '0;
                end
            end

            // Lane flags
            if (take && state == STATE_FOLD) begin
                for (int l = 0; l < LANES; l++) begin
                    lanes_seen[l]  <= lanes_seen[l] | pass[l];
                    lane_in_run[l] <= pass[l];
                    if (extends_best)
                        run_open[l] <= 1'b1;
                    else if (run_open[l] && !pass[l])
                        run_open[l] <= 1'b0;
                end
            end

            // Centre of one lane, its distance to the alignment, the product
            centre           <= centre_next;
            centre_lane      <= lane_index;
            centre_valid     <= issuing;
            difference       <= align_position - centre;
            difference_lane  <= centre_lane;
            difference_valid <= centre_valid && state == STATE_DESKEW;
            product          <= 15'(difference) * 15'(deskew_ratio);
            product_lane     <= difference_lane;
            product_valid    <= difference_valid;


            if (issuing) begin
                lane_index <= lane_index + 3'd1;
                if (lane_index == 3'(LANES - 1)) issuing <= 1'b0;
            end

            // Steps of the analysis
            case (state)
                STATE_FOLD: if (analyse) begin
                    if (lanes_seen != {LANES{1'b1}}) begin
                        state       <= STATE_WALK;
                        walk_tap    <= '0;
                        run_length  <= '0;
                        best_start  <= '0;
                        best_length <= '0;
                    end else if (common_found) begin
                        state <= STATE_SHORTEST;
                    end else begin
                        state <= STATE_DONE;
                        done  <= 1'b1;
                    end
                end
                STATE_WALK: begin
                    walk_tap <= walk_tap + 4'd1;
                    if (walk_tap == 4'd15) begin
                        state <= STATE_DONE;
                        done  <= 1'b1;
                    end
                end
                STATE_SHORTEST: begin
                    shortest       <= shortest_next;
                    lane_index     <= '0;
                    issuing        <= 1'b1;
                    align_position <= '0;
                    state          <= STATE_CENTRE;
                end
                STATE_CENTRE: begin
                    if (centre_valid && lanes_seen[centre_lane] && centre > align_position)
                        align_position <= centre;
                    if (centre_valid && centre_lane == 3'(LANES - 1)) begin
                        lane_index <= '0;
                        issuing    <= 1'b1;
                        state      <= STATE_DESKEW;
                    end
                end
                STATE_DESKEW: begin
                    if (product_valid && product_lane == 3'(LANES - 1)) begin
                        state <= STATE_DONE;
                        done  <= 1'b1;
                    end
                end
                default: ;
            endcase

            if (clear) begin
                state       <= STATE_FOLD;
                done        <= 1'b0;
                issuing     <= 1'b0;
                lanes_seen  <= '0;
                lane_in_run <= '0;
                run_open    <= '0;
                run_length  <= '0;
                best_start  <= '0;
                best_length <= '0;
            end
        end
    end

endmodule
