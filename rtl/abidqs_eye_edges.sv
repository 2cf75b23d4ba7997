// ============================================================================
// abidqs_eye_edges.sv : fine edges of the chosen eyes
// ============================================================================

module abidqs_eye_edges #(
    parameter int LANES = 8
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic [7:0]             eye_stride,
    input  logic [LANES-1:0][5:0]  eye_start,
    input  logic [LANES-1:0][5:0]  eye_end,

    // One read a fine step, from region_first samples on
    input  logic                   clear,
    input  logic [5:0]             region_first,
    input  logic                   right,
    input  logic                   take,
    input  logic [7:0]             position,
    input  logic [LANES-1:0]       pass,
    input  logic                   end_left,
    input  logic                   end_right,

    output logic [LANES-1:0]       edge_seen,
    output logic [LANES-1:0][7:0]  eye_left,
    output logic [LANES-1:0][7:0]  eye_right,
    output logic [7:0]             left_latest,
    output logic [7:0]             right_latest,
    output logic                   edges_complete,
    output logic [8:0]             centre_spread
);

    // The position is tracked as a whole number of samples and a rest, so
    // the comparisons with the eyes' sample edges need no product.
    logic [6:0]             whole;
    logic [7:0]             part;
    logic [LANES-1:0][7:0]  edge_fail;
    logic [LANES-1:0]       left_fail;
    logic [LANES-1:0]       right_fail;
    logic [7:0]             left_last;
    logic [7:0]             right_last;
    logic [LANES-1:0][8:0]  centre_twice;
    logic [8:0]             centre_highest;
    logic [8:0]             centre_lowest;

    // The left edge is the last failing position at or before the eye's
    // start, the right edge the first failing one at or after its end. The
    // sums of the edges are kept one high on every lane, which leaves their
    // spread unchanged and saves an adder.
    always_comb begin
        for (int l = 0; l < LANES; l++) begin
            left_fail[l]  = !pass[l] && ((whole < 7'(eye_start[l]))
                                         || (whole == 7'(eye_start[l]) && part == 8'd0));
            right_fail[l] = !pass[l] && !edge_seen[l] && (whole >= 7'(eye_end[l]));
        end
    end

    logic [8:0] highest_next;
    logic [8:0] lowest_next;

    abidqs_lane_extreme #(.LANES(LANES), .WIDTH(9), .LARGEST(1'b1)) highest_centre (
        .valid   ({LANES{1'b1}}),
        .value   (centre_twice),
        .extreme (highest_next)
    );

    abidqs_lane_extreme #(.LANES(LANES), .WIDTH(9), .LARGEST(1'b0)) lowest_centre (
        .valid   ({LANES{1'b1}}),
        .value   (centre_twice),
        .extreme (lowest_next)
    );

    assign centre_spread = centre_highest - centre_lowest;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            whole          <= '0;
            part           <= '0;
            edge_fail      <= '0;
            edge_seen      <= '0;
            left_last      <= '0;
            right_last     <= '0;
            eye_left       <= '0;
            eye_right      <= '0;
            left_latest    <= '0;
            right_latest   <= '0;
            centre_twice   <= '0;
            centre_highest <= '0;
            centre_lowest  <= '0;
            edges_complete <= 1'b0;
        end else begin
            if (clear) begin
                whole      <= 7'(region_first);
                part       <= '0;
                edge_fail  <= '0;
                edge_seen  <= '0;
                left_last  <= '0;
                right_last <= '0;
            end else if (take) begin
                if (part + 8'd1 >= eye_stride) begin
                    whole <= whole + 7'd1;
                    part  <= '0;
                end else begin
                    part <= part + 8'd1;
                end

                // The latest edge of all lanes is where any lane last set one
                for (int l = 0; l < LANES; l++)
                    if (!right && left_fail[l]) begin
                        edge_fail[l] <= position;
                        edge_seen[l] <= 1'b1;
                    end else if (right && right_fail[l]) begin
                        edge_fail[l]    <= position;
                        edge_seen[l]    <= 1'b1;
                        centre_twice[l] <= {1'b0, eye_left[l]} + {1'b0, position};
                    end
                if (!right && left_fail != '0) left_last  <= position;
                if (right && right_fail != '0) right_last <= position;
            end

            if (end_left) begin
                for (int l = 0; l < LANES; l++)
                    eye_left[l] <= edge_fail[l] + 8'd1;
                left_latest <= left_last + 8'd1;
            end

            if (end_right) begin
                edges_complete <= 1'b1;
                for (int l = 0; l < LANES; l++) begin
                    eye_right[l] <= edge_fail[l] - 8'd1;
                    if (edge_fail[l] - 8'd1 < eye_left[l]) edges_complete <= 1'b0;
                end
                right_latest   <= right_last - 8'd1;
                centre_highest <= highest_next;
                centre_lowest  <= lowest_next;
            end
        end
    end

endmodule
