// ============================================================================
// abidqs_eye_scan.sv : eye list of each lane, folded sample by sample
// ============================================================================

module abidqs_eye_scan #(
    parameter int LANES = 8
) (
    input  logic                   clk,
    input  logic                   rst_n,

    // Samples in the order of the position scale
    input  logic                   clear,
    input  logic                   take,
    input  logic [5:0]             sample,
    input  logic [LANES-1:0]       pass,

    // First four complete eyes of each lane, as first sample and the sum
    // of first and last
    output logic [5:0]             eyes_start [LANES][4],
    output logic [6:0]             eyes_centre [LANES][4],
    output logic [LANES-1:0][2:0]  eyes_count,

    // Twice the shortest distance between a lane's first two eye starts
    output logic [6:0]             ui_estimate,
    output logic                   ui_valid
);

    // ========================================================================
    // Runs
    // ========================================================================

    // An eye is complete when it starts after the first sample and a failing
    // sample follows it. A run still open at the last sample is dropped. A
    // run writes its start into the slot of the next eye as it begins, so
    // the slot holds it if the run completes. A copy of the start, kept for
    // the centre's adder, saves a slot select on every lane.
    logic [LANES-1:0]  in_run;
    logic [LANES-1:0]  run_valid;
    logic [LANES-1:0]  run_begins;
    logic [LANES-1:0]  eye_ends;
    logic [LANES-1:0]  list_full;
    logic [1:0]        slot [LANES];
    logic [6:0]        centre [LANES];
    logic [5:0]        run_start [LANES];
    logic [5:0]        last_sample;

    assign last_sample = sample - 6'd1;

    always_comb
        for (int l = 0; l < LANES; l++) begin
            logic [2:0] count;

            count         = eyes_count[l];
            list_full[l]  = count[2];
            slot[l]       = count[1:0];
            centre[l]     = 7'(run_start[l]) + 7'(last_sample);
            run_begins[l] = take && pass[l] && !in_run[l] && !list_full[l];
            eye_ends[l]   = take && !pass[l] && in_run[l] && run_valid[l] && !list_full[l];
        end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            in_run     <= '0;
            run_valid  <= '0;
            eyes_count <= '0;
        end else if (clear) begin
            in_run     <= '0;
            eyes_count <= '0;
        end else if (take) begin
            for (int l = 0; l < LANES; l++) begin
                in_run[l] <= pass[l];
                if (pass[l] && !in_run[l]) run_valid[l] <= (sample != 6'd0);
                if (eye_ends[l]) eyes_count[l] <= eyes_count[l] + 3'd1;
            end
        end
    end

    // ========================================================================
    // Eye list
    // ========================================================================

    // The list has no reset, since no entry at or above a lane's count is
    // ever used.
    always_ff @(posedge clk)
        for (int l = 0; l < LANES; l++) begin
            if (run_begins[l]) run_start[l] <= sample;
            for (int k = 0; k < 4; k++) begin
                if (run_begins[l] && slot[l] == 2'(k))
                    eyes_start[l][k] <= sample;
                if (eye_ends[l] && slot[l] == 2'(k))
                    eyes_centre[l][k] <= centre[l];
            end
        end

    // ========================================================================
    // Unit interval
    // ========================================================================

    // A lane's first two run starts are the starts of its eyes 0 and 1, since
    // a run that does not complete is the last of the scan. The estimate is
    // registered, a cycle after the last sample.
    logic [LANES-1:0]       ui_seen;
    logic [LANES-1:0][5:0]  lane_ui;
    logic [5:0]             shortest;

    always_comb
        for (int l = 0; l < LANES; l++) begin
            ui_seen[l] = (eyes_count[l] >= 3'd2)
                         || (eyes_count[l] == 3'd1 && in_run[l] && run_valid[l]);
            lane_ui[l] = eyes_start[l][1] - eyes_start[l][0];
        end

    abidqs_lane_extreme #(.LANES(LANES), .WIDTH(6), .LARGEST(1'b0)) shortest_ui (
        .valid   (ui_seen),
        .value   (lane_ui),
        .extreme (shortest)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ui_estimate <= '1;
            ui_valid    <= 1'b0;
        end else begin
            ui_estimate <= (ui_seen != '0) ? {shortest, 1'b0} : '1;
            ui_valid    <= (ui_seen != '0);
        end
    end

endmodule
