// ============================================================================
// abidqs_gearbox.sv : bytes to 16-bit words with per-lane bit slip
// ============================================================================

module abidqs_gearbox #(
    parameter int LANES = 8
) (
    input  logic                   clk,
    input  logic                   rst_n,

    // FIFO head. level is kept for the port list, and the two flags
    // below replace its tests.
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [4:0]             level,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic                   not_empty,
    input  logic                   two_ready,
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
    logic [3:0]              load_next;
    logic [3:0]              load_head;
    logic [3:0]              shift;
    logic [3:0]              hold;
    logic                    emit_run;
    logic [4:0]              bytes_next;
    logic [2:0]              base_run;
    logic [3:0][8*LANES-1:0] run_slot;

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

    assign start         = not_empty && head_first;
    assign read_complete = (words_out == 4'(WORDS_PER_READ));
    assign emit          = !start && !read_complete && (filled >= need);

    // A read's first byte is never taken together with the tail of the one
    // before it, so that the slots restart cleanly.
    always_comb begin
        base = start ? 3'd0 : (emit ? filled - 3'd2 : filled);

        if (!not_empty)
            take = 2'd0;
        else if (start)
            take = (two_ready && !next_first) ? 2'd2 : 2'd1;
        else if (read_complete || base <= 3'd2)
            take = (two_ready && !next_first) ? 2'd2 : 2'd1;
        else if (base == 3'd3)
            take = 2'd1;
        else
            take = 2'd0;
    end

    // The slot selects come from registers only. Head and next bytes are
    // loaded into the free slots whether or not they are taken, because a
    // slot at or above filled is never read. The late start only picks the
    // restart slots in a last 2:1 mux.
    always_comb begin
        emit_run = !read_complete && (filled >= need);
        base_run = emit_run ? filled - 3'd2 : filled;

        for (int j = 0; j < 4; j++) begin
            load_next[j] = !read_complete && (base_run <= 3'd2) && (base_run[1:0] + 2'd1 == 2'(j));
            load_head[j] = !read_complete && (base_run <= 3'd3) && (base_run[1:0] == 2'(j));
            shift[j]     = emit_run && (j < 2) && !load_head[j] && !load_next[j];
            hold[j]      = !shift[j] && !load_head[j] && !load_next[j];
            run_slot[j]  = ({8*LANES{load_next[j]}} & next_data)
                         | ({8*LANES{load_head[j]}} & head_data)
                         | ({8*LANES{shift[j]}}     & slot[(j + 2) % 4])
                         | ({8*LANES{hold[j]}}      & slot[j]);
        end

        slot_next[0] = start ? head_data : run_slot[0];
        slot_next[1] = start ? next_data : run_slot[1];
        slot_next[2] = start ? slot[2]   : run_slot[2];
        slot_next[3] = start ? slot[3]   : run_slot[3];

        // Sums for each take come from registers, and take selects.
        if (start)
            filled_next = {1'b0, take};
        else if (read_complete)
            filled_next = 3'd0;
        else if (take == 2'd2)
            filled_next = base_run + 3'd2;
        else if (take == 2'd1)
            filled_next = base_run + 3'd1;
        else
            filled_next = base_run;
    end

    always_comb begin
        logic [4:0] plus_one;
        logic [4:0] plus_two;

        plus_one = read_bytes + 5'd1;
        plus_two = read_bytes + 5'd2;

        if (start)
            bytes_next = {3'd0, take};
        else if (take == 2'd2)
            bytes_next = (plus_two < 5'd31) ? plus_two : 5'd31;
        else if (take == 2'd1)
            bytes_next = (plus_one < 5'd31) ? plus_one : 5'd31;
        else
            bytes_next = (read_bytes < 5'd31) ? read_bytes : 5'd31;
    end

    assign pop = take;

    // ------------------------------------------------------------------------
    // Word extraction
    // ------------------------------------------------------------------------

    // A log shifter, one stage a slip bit, keeps each stage to 2:1 muxes.
    always_comb begin
        for (int l = 0; l < LANES; l++) begin
            logic [30:0] window;
            logic [22:0] by_eight;
            logic [18:0] by_four;
            logic [16:0] by_two;
            logic [3:0]  amount;

            amount   = slip[l];
            window   = {slot[3][8*l +: 7], slot[2][8*l +: 8],
                        slot[1][8*l +: 8], slot[0][8*l +: 8]};
            by_eight = amount[3] ? window[30:8]   : window[22:0];
            by_four  = amount[2] ? by_eight[22:4] : by_eight[18:0];
            by_two   = amount[1] ? by_four[18:2]  : by_four[16:0];
            extracted[l] = amount[0] ? by_two[16:1] : by_two[15:0];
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

            if (emit) word_index <= words_out[2:0];

            // rd_data is defined only with rd_valid, so the word register
            // needs no hold.
            word <= extracted;

            read_bytes <= bytes_next;
        end
    end

endmodule
