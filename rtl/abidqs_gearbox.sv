// ============================================================================
// abidqs_gearbox.sv : bytes to 16-bit words with per-lane bit slip
// ============================================================================

module abidqs_gearbox #(
    parameter int LANES = 8
) (
    input  logic                   clk,
    input  logic                   rst_n,

    // FIFO head
    input  logic [4:0]             level,
    input  logic                   head_first,
    input  logic [8*LANES-1:0]     head_data,
    input  logic                   next_first,
    input  logic [8*LANES-1:0]     next_data,
    output logic [1:0]             pop,

    // Slip of each lane, 0 to 15 bits
    input  logic [LANES-1:0][3:0]  slip,

    // Words
    output logic                   read_start,
    output logic                   word_valid,
    output logic [2:0]             word_index,
    output logic [LANES-1:0][15:0] word,
    output logic [4:0]             read_bytes
);

    localparam int WORDS_PER_READ = 8;

    logic [3:0][8*LANES-1:0] slot;
    logic [3:0][8*LANES-1:0] slot_next;
    logic [2:0]              filled;
    logic [2:0]              filled_next;
    logic [3:0]              words_out;
    logic [2:0]              need;
    logic                    start;
    logic                    emit;
    logic                    read_complete;
    logic [2:0]              base;
    logic [1:0]              take;
    logic [LANES-1:0][15:0]  extracted;

    // ------------------------------------------------------------------------
    // Bytes needed for one word
    // ------------------------------------------------------------------------

    // A word needs two bytes when no lane slips, three up to a slip of 8 and
    // four above. Each lane's slip is tested on its own, with no compare
    // chain across the lanes, and the count is registered because the slips
    // change only between reads.
    logic any_slip;
    logic any_above;

    always_comb begin
        logic [3:0] code;

        any_slip  = 1'b0;
        any_above = 1'b0;
        for (int l = 0; l < LANES; l++) begin
            code = slip[l];
            if (code != 4'd0)                 any_slip  = 1'b1;
            if (code[3] && code[2:0] != 3'd0) any_above = 1'b1;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) need <= 3'd3;
        else        need <= any_above ? 3'd4 : any_slip ? 3'd3 : 3'd2;
    end

    // ------------------------------------------------------------------------
    // Pop and slot control
    // ------------------------------------------------------------------------

    assign start         = (level != 5'd0) && head_first;
    assign read_complete = (words_out == 4'(WORDS_PER_READ));
    assign emit          = !start && !read_complete && (filled >= need);

    // A read's first byte is never taken together with the tail of the one
    // before it, so that the slots restart cleanly.
    always_comb begin
        base = start ? 3'd0 : (emit ? filled - 3'd2 : filled);

        if (level == 5'd0)
            take = 2'd0;
        else if (start)
            take = (level >= 5'd2 && !next_first) ? 2'd2 : 2'd1;
        else if (read_complete || base <= 3'd2)
            take = (level >= 5'd2 && !next_first) ? 2'd2 : 2'd1;
        else if (base == 3'd3)
            take = 2'd1;
        else
            take = 2'd0;
    end

    always_comb begin
        slot_next = slot;
        if (emit) begin
            slot_next[0] = slot[2];
            slot_next[1] = slot[3];
        end
        if (take != 2'd0 && (start || !read_complete))
            slot_next[base[1:0]] = head_data;
        if (take == 2'd2 && (start || !read_complete))
            slot_next[base[1:0] + 2'd1] = next_data;

        if (start)
            filled_next = {1'b0, take};
        else if (read_complete)
            filled_next = 3'd0;
        else
            filled_next = base + {1'b0, take};
    end

    assign pop = take;

    // ------------------------------------------------------------------------
    // Word extraction
    // ------------------------------------------------------------------------

    always_comb begin
        for (int l = 0; l < LANES; l++) begin
            logic [31:0] window;
            window = {slot[3][8*l +: 8], slot[2][8*l +: 8],
                      slot[1][8*l +: 8], slot[0][8*l +: 8]};
            extracted[l] = 16'(window >> slip[l]);
        end
    end

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            slot       <= '0;
            filled     <= '0;
            words_out  <= 4'(WORDS_PER_READ);
            read_start <= 1'b0;
            word_valid <= 1'b0;
            word_index <= '0;
            word       <= '0;
            read_bytes <= '0;
        end else begin
            slot       <= slot_next;
            filled     <= filled_next;
            read_start <= start;
            word_valid <= emit;

            if (start)
                words_out <= '0;
            else if (emit)
                words_out <= words_out + 4'd1;

            if (emit) begin
                word_index <= words_out[2:0];
                word       <= extracted;
            end

            if (start)
                read_bytes <= {3'd0, take};
            else if (read_bytes + {3'd0, take} < 5'd31)
                read_bytes <= read_bytes + {3'd0, take};
            else
                read_bytes <= 5'd31;
        end
    end

endmodule
