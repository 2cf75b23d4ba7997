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

    always_comb begin
        for (int i = 0; i < SPAN; i++)
            level[0][i] = (i < LANES && valid[i]) ? value[i] : (LARGEST ? '0 : '1);
        for (int k = 0; k < LEVELS; k++)
            for (int i = 0; i < SPAN; i++)
                if (i < (SPAN >> (k + 1)))
                    level[k+1][i] = ((level[k][2*i] > level[k][2*i+1]) == LARGEST)
                                    ? level[k][2*i] : level[k][2*i+1];
                else
                    level[k+1][i] = '0;
        extreme = level[LEVELS][0];
    end

endmodule
