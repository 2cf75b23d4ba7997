// ============================================================================
// abidqs_lane_extreme.sv : largest or smallest value over the lanes
// ============================================================================

module abidqs_lane_extreme
    import abidqs_compare_pkg::*;
#(
    parameter int LANES   = 8,
    parameter int WIDTH   = 8,
    parameter bit LARGEST = 1'b1
) (
    input  logic [LANES-1:0]            valid,
    input  logic [LANES-1:0][WIDTH-1:0] value,
    output logic [WIDTH-1:0]            extreme
);

    // Every pair of lanes is compared at once and the extreme is picked by
    // a one-hot select, so that only one compare lies in series. The
    // largest is the last lane that no other exceeds, the smallest the first
    // lane that exceeds no other, which keeps the select one-hot when lanes
    // tie. A lane that is not valid takes the value that never wins.
    logic [LANES-1:0][WIDTH-1:0] entry;
    logic [LANES*LANES-1:0]      order;
    logic [LANES-1:0]            wins;

    function automatic logic greater(input logic [WIDTH-1:0] a, input logic [WIDTH-1:0] b);
        return !at_least(COMPARE_WIDTH'(b), COMPARE_WIDTH'(a));
    endfunction

    if (WIDTH > COMPARE_WIDTH) begin : width_check
        $error("abidqs_lane_extreme: WIDTH %0d exceeds the compare's %0d bits", WIDTH, COMPARE_WIDTH);
    end

    always_comb begin
        for (int i = 0; i < LANES; i++)
            entry[i] = valid[i] ? value[i] : (LARGEST ? '0 : '1);

        order = '0;
        for (int i = 0; i < LANES; i++)
            for (int j = 0; j < LANES; j++)
                if (j > i) order[i*LANES+j] = greater(entry[i], entry[j]);

        for (int i = 0; i < LANES; i++) begin
            wins[i] = 1'b1;
            for (int j = 0; j < LANES; j++)
                if (j < i)
                    wins[i] = wins[i] && (LARGEST ? !order[j*LANES+i] : order[j*LANES+i]);
                else if (j > i)
                    wins[i] = wins[i] && (LARGEST ? order[i*LANES+j] : !order[i*LANES+j]);
        end

        extreme = '0;
        for (int i = 0; i < LANES; i++)
            extreme = extreme | (wins[i] ? entry[i] : '0);
    end

endmodule
