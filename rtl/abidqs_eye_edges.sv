// ============================================================================
// abidqs_eye_edges.sv : fine edges of the chosen eyes
// ============================================================================

module abidqs_eye_edges
    import abidqs_compare_pkg::*;
#(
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


    // ========================================================================
    // Lane round
    // ========================================================================

    // A read's result arrives at most once every 12 cycles, so after each
    // result, and after a clear, one lane a cycle is brought up to date for
    // the next result. The round finds, for each lane, whether the next
    // position lies at or before its eye's start and at or after its end,
    // and the centres of all lanes, taking a lane without a right edge yet
    // to fail at the next position. The round before the last read of the
    // right region thus holds the centres that the read leaves, unless a lane
    // stays without an edge, which fails the step anyway. The round after
    // that read finds the same centres, so the result holds still. Each
    // lane's centre passes two registers before it is compared, so a round
    // ends ten cycles after it starts.
    logic [2:0]             lane;
    logic                   round_run;
    logic [6:0]             whole;
    logic [7:0]             part;
    logic [LANES-1:0]       before_start;
    logic [LANES-1:0]       after_end;

    logic [7:0]             lane_left;
    logic [7:0]             lane_fail;
    logic                   lane_crossed;
    logic [7:0]             lane_right_edge;
    logic                   lane_seen;
    logic [5:0]             lane_start;
    logic [5:0]             lane_end;

    // Lane in hand, then its centre
    logic                   hand_run;
    logic                   hand_first;
    logic                   hand_last;
    logic [7:0]             hand_left;
    logic [7:0]             hand_fail;
    logic                   hand_crossed;
    logic                   sum_run;
    logic                   sum_first;
    logic                   sum_last;
    logic [8:0]             sum_centre;
    logic                   sum_crossed;

    logic [8:0]             highest_sum;
    logic [8:0]             lowest_sum;
    logic                   crossed_sum;
    logic [8:0]             round_highest;
    logic [8:0]             round_lowest;
    logic                   round_crossed;

    // The lane in hand is selected as an AND-OR of the lanes. The sums of
    // the edges are kept one high on every lane, which leaves their spread
    // unchanged and saves an adder.
    always_comb begin
        lane_left       = '0;
        lane_fail       = '0;
        lane_right_edge = '0;
        lane_seen       = 1'b0;
        lane_start      = '0;
        lane_end        = '0;
        for (int l = 0; l < LANES; l++)
            if (lane == 3'(l)) begin
                lane_left       = lane_left | eye_left[l];
                lane_fail       = lane_fail | (edge_seen[l] ? eye_right[l] + 8'd1 : position);
                lane_right_edge = lane_right_edge | eye_right[l];
                lane_seen       = lane_seen | edge_seen[l];
                lane_start      = lane_start | eye_start[l];
                lane_end        = lane_end | eye_end[l];
            end

        // A lane without a right edge crosses when the position minus one,
        // modulo 256, lies below its left edge.
        lane_crossed = lane_seen ? !at_least({1'b0, lane_right_edge}, {1'b0, lane_left})
                                 : (position != 8'd0) && at_least({1'b0, lane_left}, {1'b0, position});
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lane          <= '0;
            round_run     <= 1'b0;
            hand_run      <= 1'b0;
            hand_first    <= 1'b0;
            hand_last     <= 1'b0;
            hand_left     <= '0;
            hand_fail     <= '0;
            hand_crossed  <= 1'b0;
            sum_run       <= 1'b0;
            sum_first     <= 1'b0;
            sum_last      <= 1'b0;
            sum_centre    <= '0;
            sum_crossed   <= 1'b0;
            before_start  <= '0;
            after_end     <= '0;
            highest_sum   <= '0;
            lowest_sum    <= '0;
            crossed_sum   <= 1'b0;
            round_highest <= '0;
            round_lowest  <= '0;
            round_crossed <= 1'b0;
        end else if (clear || take) begin
            lane      <= '0;
            round_run <= 1'b1;
            hand_run  <= 1'b0;
            sum_run   <= 1'b0;
        end else begin
            if (round_run) begin
                lane <= lane + 3'd1;
                if (lane == 3'(LANES - 1)) round_run <= 1'b0;

                before_start[lane] <= !at_least({2'b0, whole}, {3'b0, lane_start})
                                      || (whole == 7'(lane_start) && part == 8'd0);
                after_end[lane]    <= at_least({2'b0, whole}, {3'b0, lane_end});
            end

            hand_run     <= round_run;
            hand_first   <= (lane == 3'd0);
            hand_last    <= (lane == 3'(LANES - 1));
            hand_left    <= lane_left;
            hand_fail    <= lane_fail;
            hand_crossed <= lane_crossed;

            sum_run     <= hand_run;
            sum_first   <= hand_first;
            sum_last    <= hand_last;
            sum_centre  <= {1'b0, hand_left} + {1'b0, hand_fail};
            sum_crossed <= hand_crossed;

            if (sum_run) begin
                if (sum_first || at_least(sum_centre, highest_sum)) highest_sum <= sum_centre;
                if (sum_first || at_least(lowest_sum, sum_centre))  lowest_sum  <= sum_centre;
                crossed_sum <= (!sum_first && crossed_sum) || sum_crossed;

                if (sum_last) begin
                    round_highest <= at_least(sum_centre, highest_sum) ? sum_centre : highest_sum;
                    round_lowest  <= at_least(lowest_sum, sum_centre) ? sum_centre : lowest_sum;
                    round_crossed <= crossed_sum || sum_crossed;
                end
            end
        end
    end

    // ========================================================================
    // Edges
    // ========================================================================

    // The left edge is the last failing position at or before the eye's
    // start, the right edge the first failing one at or after its end. The
    // latest edge of all lanes is where any lane last set one.
    logic [LANES-1:0] left_fail;
    logic [LANES-1:0] right_fail;
    logic [7:0]       left_last;
    logic [7:0]       right_last;

    assign left_fail     = ~pass & before_start;
    assign right_fail    = ~pass & ~edge_seen & after_end;
    assign centre_spread  = round_highest - round_lowest;
    assign edges_complete = !round_crossed;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            whole          <= '0;
            part           <= '0;
            edge_seen      <= '0;
            left_last      <= '0;
            right_last     <= '0;
            left_latest    <= '0;
            right_latest   <= '0;
        end else begin
            if (clear) begin
                whole      <= 7'(region_first);
                part       <= '0;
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

                if (!right) edge_seen <= edge_seen | left_fail;
                else        edge_seen <= edge_seen | right_fail;
                if (!right && left_fail != '0) left_last  <= position;
                if (right && right_fail != '0) right_last <= position;
            end

            if (end_left) left_latest <= left_last + 8'd1;

            if (end_right) right_latest <= right_last - 8'd1;
        end
    end

    // The edges have no reset, since the deskew step reads them only after
    // both regions have set an edge on every lane.
    always_ff @(posedge clk)
        if (take)
            for (int l = 0; l < LANES; l++) begin
                if (!right && left_fail[l]) eye_left[l]  <= position + 8'd1;
                if (right && right_fail[l]) eye_right[l] <= position - 8'd1;
            end

endmodule
