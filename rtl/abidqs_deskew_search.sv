// ============================================================================
// abidqs_deskew_search.sv : per-bit deskew by two binary searches
// ============================================================================

module abidqs_deskew_search #(
    parameter int LANES = 8
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic [6:0]             deskew_ratio,
    input  logic [LANES-1:0][7:0]  eye_left,
    input  logic [LANES-1:0][7:0]  eye_right,
    input  logic [7:0]             search_span,

    // One read a search bit, at the guarded left edge, then the right one
    input  logic                   start,
    input  logic                   left,
    input  logic                   take,
    input  logic [LANES-1:0]       pass,
    input  logic                   next_bit,
    input  logic                   end_left,
    // The codes are formed from the search registers, which hold them
    // until the next training, so the end of the right search is not needed.
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic                   end_right,
    /* verilator lint_on UNUSEDSIGNAL */

    output logic                   last_bit,
    output logic                   slack_ready,
    output logic [LANES-1:0][4:0]  trial,
    output logic [LANES-1:0]       left_fail,
    output logic [LANES-1:0][4:0]  deskew_code
);

    // Each search sets one bit of its code a read, from bit 4 down, so a
    // trial is the code found so far with every lower bit set.
    logic [2:0]             search_bit;
    logic [4:0]             below_bit;
    logic [LANES-1:0][4:0]  search_count;
    logic [LANES-1:0][4:0]  left_count;

    assign last_bit  = (search_bit == 3'd0);
    assign below_bit = 5'((6'd1 << search_bit) - 6'd1);

    always_comb
        for (int l = 0; l < LANES; l++) begin
            trial[l]     = search_count[l] | below_bit;
            left_fail[l] = (search_count[l] == 5'd0);
        end

    // ========================================================================
    // Slack of each lane, one product bit a cycle
    // ========================================================================

    // The left search cannot look past the top code, and where the top code
    // passes on some patterns only it ends one below, so a left code of 30 or
    // 31 is only a bound. The lane's left code then lies its slack above its
    // right code: its eye width from the fine scan less the span of the two
    // search positions, in deskew codes. The products are formed by shift and
    // add during the left search, which lasts far longer than their 80 cycles.
    logic                   slack_busy;
    logic [2:0]             lane_index;
    logic [3:0]             product_bit;
    logic [7:0]             excess;
    logic [14:0]            slack;
    logic [LANES-1:0][4:0]  half_slack;
    logic [8:0]             width;
    logic [8:0]             width_next;
    logic [7:0]             excess_next;
    logic [14:0]            rounded;

    always_comb begin
        width_next  = {1'b0, eye_right[lane_index]} - {1'b0, eye_left[lane_index]};
        excess_next = (!width[8] && width[7:0] > search_span) ? width[7:0] - search_span : 8'd0;
        rounded     = (slack + 15'd16) >> 5;
    end

    assign slack_ready = !slack_busy;

    // Middle of the two searches, or the right code and half the slack. The
    // left code is one below the left search's count, or 0, so the count is
    // kept with a count of 0 made 1, which gives the rounded middle with no
    // carry in. The codes are held in the search registers, which stay put
    // until the next training.
    always_comb
        for (int l = 0; l < LANES; l++) begin
            logic [5:0] middle;
            logic [5:0] estimate;

            middle   = (6'(left_count[l]) + 6'(search_count[l])) >> 1;
            estimate = 6'(search_count[l]) + 6'(half_slack[l]);
            if (left_count[l] == 5'd31 && estimate > middle)
                middle = (estimate > 6'd31) ? 6'd31 : estimate;
            deskew_code[l] = 5'(middle);
        end

    // ========================================================================
    // Registers
    // ========================================================================

    // The left counts and half slacks have no reset, because both are
    // written before the right search ends, and no code reads them before.
    always_ff @(posedge clk) begin
        if (end_left)
            for (int l = 0; l < LANES; l++)
                left_count[l] <= search_count[l] | 5'(search_count[l] == 5'd0);
        if (slack_busy && product_bit == 4'd7)
            half_slack[lane_index] <= (rounded > 15'd31) ? 5'd31 : 5'(rounded);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            search_bit   <= '0;
            search_count <= '0;
            slack_busy   <= 1'b0;
            lane_index   <= '0;
            product_bit  <= '0;
            width        <= '0;
            excess       <= '0;
            slack        <= '0;
        end else begin
            if (start) begin
                search_bit   <= 3'd4;
                search_count <= '0;
            end else if (next_bit) begin
                search_bit <= search_bit - 3'd1;
            end

            // Passing reads move the left search down, failing ones the right
            if (take)
                for (int l = 0; l < LANES; l++)
                    if (pass[l] == left)
                        search_count[l] <= search_count[l] | 5'(6'd1 << search_bit);

            // Half the slack saturates at 31, past any code it can decide
            if (start && left) begin
                slack_busy  <= 1'b1;
                lane_index  <= '0;
                product_bit <= 4'd9;
            end else if (slack_busy) begin
                if (product_bit == 4'd9) begin
                    width       <= width_next;
                    product_bit <= 4'd8;
                end else if (product_bit == 4'd8) begin
                    excess      <= excess_next;
                    slack       <= '0;
                    product_bit <= '0;
                end else if (product_bit != 4'd7) begin
                    if (deskew_ratio[product_bit[2:0]])
                        slack <= slack + (15'(excess) << product_bit[2:0]);
                    product_bit <= product_bit + 4'd1;
                end else begin
                    lane_index  <= lane_index + 3'd1;
                    product_bit <= 4'd9;
                    if (lane_index == 3'(LANES - 1)) slack_busy <= 1'b0;
                end
            end
        end
    end

endmodule
