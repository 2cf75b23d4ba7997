// ============================================================================
// reset_test.sv : unknown outputs of abidqs_byte after reset
// ============================================================================
`timescale 1ns / 1ps

module reset_test;

    localparam int LANES       = 8;
    localparam int OUTPUT_BITS = 6 + 12 * LANES + 5 * LANES + 8 + 16 + 16 * LANES + 3;

    logic                 clk   = 1'b0;
    logic                 wclk  = 1'b0;
    logic                 rst_n = 1'b0;
    logic [8*LANES-1:0]   q     = '0;
    logic [7:0]           reg_addr  = 8'h02;
    logic [15:0]          reg_wdata = '0;
    logic                 reg_we    = 1'b0;

    logic                 read_req;
    logic                 gate_en;
    logic                 rx_rst;
    logic                 div_rst;
    logic                 en;
    logic                 half;
    logic [6*LANES-1:0]   tr;
    logic [6*LANES-1:0]   tf;
    logic [5*LANES-1:0]   dsk;
    logic [3:0]           crs;
    logic [3:0]           fin;
    logic [15:0]          reg_rdata;
    logic [16*LANES-1:0]  rd_data;
    logic                 rd_valid;
    logic                 train_done;
    logic                 train_fail;

    abidqs_byte #(.LANES(LANES)) dut (.*);

    // Clocks
    always #5.0 clk  = ~clk;
    always #2.5 wclk = ~wclk;

    // Count of output bits that are X or Z
    function automatic int unknown_bits();
        logic [OUTPUT_BITS-1:0] outputs;
        int           count;
        outputs = {read_req, gate_en, rx_rst, div_rst, en, half, tr, tf, dsk, crs, fin,
                   reg_rdata, rd_data, rd_valid, train_done, train_fail};
        count = 0;
        foreach (outputs[i])
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) count++;
        return count;
    endfunction

    initial begin
        int worst;

        repeat (10) @(posedge clk);
        #1 rst_n = 1'b1;

        // Every register address once, then a stretch of training
        worst = 0;
        for (int address = 0; address < 48; address++) begin
            @(negedge clk);
            reg_addr = 8'(address);
            #1;
            if (unknown_bits() > worst) worst = unknown_bits();
        end
        repeat (200) begin
            @(negedge clk);
            if (unknown_bits() > worst) worst = unknown_bits();
        end

        $display("reset_unknowns = %0d", worst);
        $finish;
    end

endmodule
