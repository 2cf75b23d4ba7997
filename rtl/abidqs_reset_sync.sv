// ============================================================================
// abidqs_reset_sync.sv : asynchronous assert, synchronous release
// ============================================================================

module abidqs_reset_sync #(
    parameter bit FALLING_EDGE = 1'b0
) (
    input  logic clk,
    input  logic rst_n,
    output logic rst_n_sync
);

    logic stage;

    if (FALLING_EDGE) begin : falling
        always_ff @(negedge clk or negedge rst_n) begin
            if (!rst_n) begin
                stage      <= 1'b0;
                rst_n_sync <= 1'b0;
            end else begin
                stage      <= 1'b1;
                rst_n_sync <= stage;
            end
        end
    end else begin : rising
        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n) begin
                stage      <= 1'b0;
                rst_n_sync <= 1'b0;
            end else begin
                stage      <= 1'b1;
                rst_n_sync <= stage;
            end
        end
    end

endmodule
