// ============================================================================
// abidqs_measure.sv : one check result per read, in request order
// ============================================================================

module abidqs_measure #(
    parameter int LANES = 8
) (
    input  logic                   clk,
    input  logic                   rst_n,

    // Read bookkeeping
    input  logic                   read_issue,
    input  logic                   deadline,
    input  logic                   read_start,
    input  logic                   word_valid,
    input  logic [2:0]             word_index,
    input  logic [4:0]             read_bytes,
    input  logic                   marker_check,

    // Lane checkers
    input  logic [LANES-1:0][3:0]  words,
    input  logic [LANES-1:0][7:0]  transitions,
    input  logic [LANES-1:0][7:0]  errors,
    input  logic [LANES-1:0]       marker_ok,

    // Result
    output logic                   result_valid,
    output logic [LANES-1:0]       result_pass,
    output logic [4:0]             result_bytes,
    output logic [LANES-1:0][7:0]  result_errors,
    output logic [LANES-1:0][7:0]  result_transitions
);

    localparam logic [7:0] MIN_TRANSITIONS = 8'd48;

    logic [7:0] issued;
    logic [7:0] latched;
    logic [7:0] deadlines;
    logic       active;
    logic       last_word_done;
    logic       pending;
    logic       deadline_due;
    logic       latch;
    logic [7:0] deadline_lag;
    logic       take_counts;
    logic       marker_needed;

    assign pending      = (issued != latched);
    assign deadline_lag = deadlines - latched;
    assign deadline_due = (deadline_lag < 8'd128);

    // A read is closed by its eighth word, by the first byte of the next
    // read, or by its deadline if neither came.
    assign latch = pending && ((active && (last_word_done || read_start))
                               || (deadline && deadline_due));

    // A read closed by its deadline alone reports zero counts.
    assign take_counts = latch && active;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            issued             <= '0;
            latched            <= '0;
            deadlines          <= '0;
            active             <= 1'b0;
            last_word_done     <= 1'b0;
            marker_needed      <= 1'b0;
            result_valid       <= 1'b0;
            result_pass        <= '0;
            result_bytes       <= '0;
            result_errors      <= '0;
            result_transitions <= '0;
        end else begin
            last_word_done <= word_valid && (word_index == 3'd7);

            // marker_check is decoded in the sequencer and changes only
            // between reads, so it is taken through a local register.
            marker_needed  <= marker_check;
            result_valid   <= latch;

            if (read_issue) issued    <= issued + 8'd1;
            if (deadline)   deadlines <= deadlines + 8'd1;
            if (latch)      latched   <= latched + 8'd1;

            if (read_start)  active <= 1'b1;
            else if (latch)  active <= 1'b0;

            if (latch) begin
                result_bytes <= active ? read_bytes : 5'd0;
                for (int l = 0; l < LANES; l++) begin
                    result_pass[l] <= active
                                      && (words[l] == 4'd8)
                                      && (transitions[l] >= MIN_TRANSITIONS)
                                      && (errors[l] == 8'd0)
                                      && (marker_ok[l] || !marker_needed);
                end
            end

            for (int l = 0; l < LANES; l++) begin
                result_errors[l]      <= (errors[l] & {8{take_counts}})
                                       | (result_errors[l] & {8{!latch}});
                result_transitions[l] <= (transitions[l] & {8{take_counts}})
                                       | (result_transitions[l] & {8{!latch}});
            end
        end
    end

endmodule
