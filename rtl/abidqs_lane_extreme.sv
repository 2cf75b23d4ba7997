// ============================================================================
// abidqs_lane_extreme.sv : largest or smallest value over the lanes
// ============================================================================

module abidqs_lane_extreme #(
    parameter int LANES   = 8,
    parameter int WIDTH   = 8,
    parameter bit LARGEST = 1'b1
) (
    input  logic [LANES-1:0]            valid,
    input  logic [LANES-1:0][WIDTH-1:0] value,
    output logic [WIDTH-1:0]            extreme
);

    // Pairs of lanes, then pairs of pairs, so that the depth grows with the
    // logarithm of the lane count and not with the count. A lane that is not
    // valid takes the value that never wins.
    localparam int LEVELS = $clog2(LANES);
    localparam int SPAN   = 1 << LEVELS;

    logic [WIDTH-1:0] level [LEVELS+1][SPAN];

    // a > b, written as logic so that synthesis maps no carry chain
    function automatic logic greater(input logic [WIDTH-1:0] a, input logic [WIDTH-1:0] b);
        logic result;

        result = 1'b0;
        for (int i = 0; i < WIDTH; i++)
            result = (a[i] && !b[i]) || (!(a[i] ^ b[i]) && result);
        return result;
    endfunction

    always_comb begin
        for (int i = 0; i < SPAN; i++)
            level[0][i] = (i < LANES && valid[i]) ? value[i] : (LARGEST ? '0 : '1);
        for (int k = 0; k < LEVELS; k++)
            for (int i = 0; i < SPAN; i++)
                if (i < (SPAN >> (k + 1)))
                    level[k+1][i] = (greater(level[k][2*i], level[k][2*i+1]) == LARGEST)
                                    ? level[k][2*i] : level[k][2*i+1];
                else
                    level[k+1][i] = '0;
        extreme = level[LEVELS][0];
    end

endmodule
