// ============================================================================
// abidqs_word_align.sv : bit slip of each lane from the marker
// ============================================================================

module abidqs_word_align #(
    parameter int          LANES  = 8,
    parameter logic [15:0] MARKER = 16'h11ED
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   start,
    input  logic [LANES-1:0][31:0] capture,

    output logic                   done,
    output logic [LANES-1:0]       lane_bad,
    output logic [LANES-1:0][3:0]  slip_code
);

    localparam logic [3:0] SLIP_DEFAULT = 4'd8;

    // One slip a cycle. A lane must match at exactly one slip, and at most
    // at the default, since the strobe can only be late. capture holds words
    // 0 and 1 of the lane checks' last read, and no read runs meanwhile.
    logic [4:0]             align_slip;
    logic                   running;
    logic [LANES-1:0][3:0]  slip_found;
    logic [LANES-1:0][1:0]  match_count;

    assign done = running && (align_slip == 5'd16);

    // Each lane's first 16 bits are copied at the start, and every cycle the
    // copy moves down one bit and takes the next capture bit on top, so the
    // marker is compared at a fixed place. The copy also moves while idle,
    // because only the start loads it for use.
    logic [LANES-1:0][15:0] window;
    logic [LANES-1:0]       marker_seen;

    for (genvar l = 0; l < LANES; l++) begin : lane
        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n)     window[l] <= '0;
            else if (start) window[l] <= capture[l][15:0];
            else            window[l] <= {capture[l][5'd16 + {1'b0, align_slip[3:0]}], window[l][15:1]};
        end

        assign marker_seen[l] = (window[l] == MARKER);
    end

    always_comb
        for (int l = 0; l < LANES; l++)
            lane_bad[l] = (match_count[l] != 2'd1) || (slip_found[l] > SLIP_DEFAULT);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            align_slip  <= '0;
            running     <= 1'b0;
            slip_found  <= '0;
            match_count <= '0;
            slip_code   <= {LANES{SLIP_DEFAULT}};
        end else if (start) begin
            align_slip  <= '0;
            running     <= 1'b1;
            slip_found  <= '0;
            match_count <= '0;
        end else if (done) begin
            running   <= 1'b0;
            slip_code <= slip_found;
        end else if (running) begin
            for (int l = 0; l < LANES; l++)
                if (marker_seen[l]) begin
                    if (match_count[l] == 2'd0) slip_found[l] <= align_slip[3:0];
                    if (match_count[l] != 2'd3) match_count[l] <= match_count[l] + 2'd1;
                end
            align_slip <= align_slip + 5'd1;
        end
    end

endmodule
