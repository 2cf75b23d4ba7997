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
    input  logic                   end_right,

    output logic                   last_bit,
    output logic                   slack_ready,
    output logic [LANES-1:0][4:0]  trial,
    output logic [LANES-1:0]       left_fail,
    output logic [LANES-1:0][4:0]  deskew_code
);

    logic [2:0]             search_bit;
    logic [LANES-1:0][5:0]  search_count;
    logic [LANES-1:0][4:0]  deskew_left;

    assign last_bit = (search_bit == 3'd0);

    always_comb
        for (int l = 0; l < LANES; l++) begin
            trial[l]     = 5'(search_count[l] + (6'd1 << search_bit) - 6'd1);
            left_fail[l] = (search_count[l] == 6'd0);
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
    logic [LANES-1:0][5:0]  half_slack;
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

    // Middle of the two searches, or the right code and half the slack
    logic [LANES-1:0][4:0] middle_code;

    always_comb
        for (int l = 0; l < LANES; l++) begin
            logic [6:0] middle;
            logic [6:0] estimate;

            middle   = 7'((7'(deskew_left[l]) + 7'(search_count[l]) + 7'd1) >> 1);
            estimate = 7'(search_count[l]) + 7'(half_slack[l]);
            if (deskew_left[l] >= 5'd30 && estimate > middle)
                middle = (estimate > 7'd31) ? 7'd31 : estimate;
            middle_code[l] = (middle > 7'd31) ? 5'd31 : 5'(middle);
        end

    // ========================================================================
    // Registers
    // ========================================================================

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            search_bit   <= '0;
            search_count <= '0;
            deskew_left  <= '0;
            deskew_code  <= '0;
            slack_busy   <= 1'b0;
            lane_index   <= '0;
            product_bit  <= '0;
            width        <= '0;
            excess       <= '0;
            slack        <= '0;
            half_slack   <= '0;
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
                        search_count[l] <= search_count[l] + (6'd1 << search_bit);

            if (end_left)
                for (int l = 0; l < LANES; l++)
                    deskew_left[l] <= (search_count[l] == 6'd0) ? 5'd0 : 5'(search_count[l] - 6'd1);

            if (end_right) deskew_code <= middle_code;

            // Half the slack saturates at 63, past any code it can decide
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
                    half_slack[lane_index] <= (rounded > 15'd63) ? 6'd63 : 6'(rounded);
                    lane_index  <= lane_index + 3'd1;
                    product_bit <= 4'd9;
                    if (lane_index == 3'(LANES - 1)) slack_busy <= 1'b0;
                end
            end
        end
    end

endmodule
