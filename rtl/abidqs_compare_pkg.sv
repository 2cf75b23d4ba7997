// ============================================================================
// abidqs_compare_pkg.sv : carry-free magnitude compare
// ============================================================================

package abidqs_compare_pkg;

    localparam int COMPARE_WIDTH = 9;

    // a >= b on up to nine unsigned bits, written as logic in a tree so that
    // synthesis maps no carry chain. Narrower operands are zero-extended by
    // the caller.
    function automatic logic at_least(input logic [COMPARE_WIDTH-1:0] a,
                                      input logic [COMPARE_WIDTH-1:0] b);
        logic [COMPARE_WIDTH-1:0] above;
        logic [COMPARE_WIDTH-1:0] same;

        above = a & ~b;
        same  = ~(a ^ b);
        for (int step = 1; step < COMPARE_WIDTH; step = step * 2)
            for (int i = 0; i < COMPARE_WIDTH; i++)
                if (i % (2 * step) == 0 && i + step < COMPARE_WIDTH) begin
                    above[i] = above[i + step] || (same[i + step] && above[i]);
                    same[i]  = same[i + step] && same[i];
                end
        return above[0] || same[0];
    endfunction

endpackage
