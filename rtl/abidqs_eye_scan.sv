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

    // An eye is complete when it starts after the first sample and a failing
    // sample follows it. A run still open at the last sample is dropped.
    logic [LANES-1:0]       in_run;
    logic [LANES-1:0][5:0]  run_start;
    logic [LANES-1:0][1:0]  starts;
    logic [LANES-1:0][5:0]  start_first;
    logic [LANES-1:0][6:0]  lane_ui;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            in_run      <= '0;
            run_start   <= '0;
            starts      <= '0;
            start_first <= '0;
            lane_ui     <= '1;
            eyes_count  <= '0;
            for (int l = 0; l < LANES; l++)
                for (int k = 0; k < 4; k++) begin
                    eyes_start[l][k] <= '0;
                    eyes_centre[l][k] <= '0;
                end
        end else if (clear) begin
            in_run     <= '0;
            starts     <= '0;
            lane_ui    <= '1;
            eyes_count <= '0;
            for (int l = 0; l < LANES; l++)
                for (int k = 0; k < 4; k++) begin
                    eyes_start[l][k] <= '0;
                    eyes_centre[l][k] <= '0;
                end
        end else if (take) begin
            for (int l = 0; l < LANES; l++) begin
                in_run[l] <= pass[l];
                if (pass[l] && !in_run[l]) begin
                    run_start[l] <= sample;
                    if (sample != 6'd0) begin
                        if (starts[l] == 2'd0) start_first[l] <= sample;
                        if (starts[l] == 2'd1) lane_ui[l]     <= {sample - start_first[l], 1'b0};
                        if (starts[l] != 2'd3) starts[l]      <= starts[l] + 2'd1;
                    end
                end
                if (!pass[l] && in_run[l] && run_start[l] != 6'd0 && eyes_count[l] != 3'd4) begin
                    eyes_start[l][2'(eyes_count[l])] <= run_start[l];
                    eyes_centre[l][2'(eyes_count[l])] <= 7'(run_start[l]) + 7'(sample - 6'd1);
                    eyes_count[l]                     <= eyes_count[l] + 3'd1;
                end
            end
        end
    end

    logic [LANES-1:0] ui_seen;

    always_comb
        for (int l = 0; l < LANES; l++)
            ui_seen[l] = (starts[l] >= 2'd2);

    assign ui_valid = (ui_seen != '0);

    abidqs_lane_extreme #(.LANES(LANES), .WIDTH(7), .LARGEST(1'b0)) shortest_ui (
        .valid   (ui_seen),
        .value   (lane_ui),
        .extreme (ui_estimate)
    );

endmodule
