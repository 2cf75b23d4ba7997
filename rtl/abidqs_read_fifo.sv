// ============================================================================
// abidqs_read_fifo.sv : word-clock to logic-clock Gray-pointer FIFO
// ============================================================================

module abidqs_read_fifo #(
    parameter int WIDTH      = 64,
    parameter int DEPTH_LOG2 = 4
) (
    // Word clock side
    input  logic                wclk,
    input  logic                wrst_n,
    input  logic                quiet,
    input  logic [WIDTH-1:0]    q,

    // Logic clock side
    input  logic                clk,
    input  logic                rst_n,
    input  logic [1:0]          pop,
    output logic [DEPTH_LOG2:0] level,
    output logic                not_empty,
    output logic                two_ready,
    output logic                head_first,
    output logic [WIDTH-1:0]    head_data,
    output logic                next_first,
    output logic [WIDTH-1:0]    next_data
);

    localparam int DEPTH = 1 << DEPTH_LOG2;

    logic [WIDTH:0]        memory [DEPTH];
    logic                  first;
    logic [DEPTH-1:0]      row_state;
    logic [DEPTH-1:0]      write_row;
    logic [DEPTH_LOG2:0]   write_binary;
    logic [DEPTH_LOG2:0]   write_gray;
    logic [DEPTH_LOG2:0]   write_gray_sync;
    logic [DEPTH_LOG2:0]   write_synced;
    logic [DEPTH_LOG2:0]   read_binary;
    logic [DEPTH_LOG2:0]   read_binary_next;
    logic [DEPTH_LOG2:0]   read_gray;
    logic [DEPTH_LOG2:0]   read_gray_ahead;

    // ------------------------------------------------------------------------
    // Write side, falling edge of wclk
    // ------------------------------------------------------------------------

    // quiet rises half a logic cycle after the gate has closed and falls no
    // later than the gate opens, so both of its edges fall while wclk is
    // stopped. It marks the first byte of every read without racing the
    // forced fall of wclk when dqs_div is reset.
    always_ff @(negedge wclk or posedge quiet) begin
        if (quiet) first <= 1'b1;
        else       first <= 1'b0;
    end

    // A one-hot row pointer enables the rows, so no address decode sits
    // between the pointer and the row flops within the wclk cycle. Row 0's
    // bit is held inverted, so the pointer resets to all zeros like the
    // binary pointer and needs no set flop.
    assign write_row = row_state ^ DEPTH'(1);

    always_ff @(negedge wclk or negedge wrst_n) begin
        if (!wrst_n) begin
            for (int i = 0; i < DEPTH; i++) memory[i] <= '0;
        end else begin
            for (int i = 0; i < DEPTH; i++)
                if (write_row[i]) memory[i] <= {first, q};
        end
    end

    always_ff @(negedge wclk or negedge wrst_n) begin
        if (!wrst_n) begin
            row_state    <= '0;
            write_binary <= '0;
            write_gray   <= '0;
        end else begin
            row_state    <= {write_row[DEPTH-2:0], write_row[DEPTH-1]} ^ DEPTH'(1);
            write_binary <= write_binary + 1'b1;
            write_gray   <= (write_binary + 1'b1) ^ ((write_binary + 1'b1) >> 1);
        end
    end

    // ------------------------------------------------------------------------
    // Read side, logic clock
    // ------------------------------------------------------------------------

    abidqs_sync #(.WIDTH(DEPTH_LOG2 + 1)) write_pointer_sync (
        .clk   (clk),
        .rst_n (rst_n),
        .d     (write_gray),
        .q     (write_gray_sync)
    );

    always_comb begin
        write_synced[DEPTH_LOG2] = write_gray_sync[DEPTH_LOG2];
        for (int i = DEPTH_LOG2 - 1; i >= 0; i--)
            write_synced[i] = write_synced[i+1] ^ write_gray_sync[i];
    end

    assign read_binary_next = read_binary + {{(DEPTH_LOG2-1){1'b0}}, pop};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            read_binary     <= '0;
            read_gray       <= '0;
            read_gray_ahead <= (DEPTH_LOG2+1)'(1);
        end else begin
            read_binary     <= read_binary_next;
            read_gray       <= read_binary_next ^ (read_binary_next >> 1);
            read_gray_ahead <= (read_binary_next + 1'b1) ^ ((read_binary_next + 1'b1) >> 1);
        end
    end

    assign level = write_synced - read_binary;

    // The level never exceeds the depth, so the gearbox's two tests are
    // equalities of Gray pointers, which need neither the Gray decode nor
    // the subtraction of the level.
    assign not_empty = (write_gray_sync != read_gray);
    assign two_ready = not_empty && (write_gray_sync != read_gray_ahead);

    // Even and odd rows are read as two banks of one port each. The head
    // comes from one bank and the entry after it from the other, so the two
    // outputs cost one half-depth mux a bank and a swap.
    logic [DEPTH_LOG2-1:0] head_address;
    logic [DEPTH_LOG2-2:0] even_row;
    logic [DEPTH_LOG2-2:0] odd_row;
    logic [WIDTH:0]        even_entry;
    logic [WIDTH:0]        odd_entry;

    assign head_address = read_binary[DEPTH_LOG2-1:0];
    assign even_row     = head_address[DEPTH_LOG2-1:1] + (DEPTH_LOG2-1)'(head_address[0]);
    assign odd_row      = head_address[DEPTH_LOG2-1:1];
    assign even_entry   = memory[{even_row, 1'b0}];
    assign odd_entry    = memory[{odd_row, 1'b1}];

    assign {head_first, head_data} = head_address[0] ? odd_entry  : even_entry;
    assign {next_first, next_data} = head_address[0] ? even_entry : odd_entry;

endmodule
