// ----------------------------------------------------------------------------
// logic_reset_tb.sv   Unknown outputs of the logic after reset
// ----------------------------------------------------------------------------
`timescale 1ps / 1ps

module logic_reset_tb;

    localparam int NUM_DQ  = 8;
    localparam int OUTPUTS = 23;

    logic                 clk = 1'b0;
    logic                 rst_n = 1'b1;
    logic                 psel = 1'b0;
    logic                 penable = 1'b0;
    logic                 pwrite = 1'b0;
    logic [7:0]           paddr = 8'd0;
    logic [31:0]          pwdata = 32'd0;
    logic                 host_rd = 1'b0;
    logic                 short_burst = 1'b0;
    logic                 window = 1'b0;
    logic [NUM_DQ-1:0]    word_clk = '0;
    logic [NUM_DQ*8-1:0]  word = '0;

    logic [31:0]          prdata;
    logic                 pready;
    logic                 pslverr;
    logic                 host_rd_refused;
    logic                 host_data_valid;
    logic [NUM_DQ*8-1:0]  host_data;
    logic                 host_rd_lost;
    logic                 dram_rd;
    logic [1:0]           dram_pattern;
    logic                 open_req;
    logic [2:0]           ph;
    logic                 gate_rst;
    logic                 force_open;
    logic [6:0]           even_code;
    logic [6:0]           odd_code;
    logic [NUM_DQ*6-1:0]  trim_even;
    logic [NUM_DQ*6-1:0]  trim_odd;
    logic                 dq_cal;
    logic                 sampler_cal;
    logic [6:0]           vref_code;
    logic                 train_busy;
    logic                 train_done;
    logic                 train_fail;

    kg_read_slice #(.NUM_DQ(NUM_DQ)) dut (.*);

    always #500 clk = ~clk;

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    logic [OUTPUTS-1:0] unknown = '0;

    function automatic logic bad(input logic [511:0] value, input int width);
        for (int i = 0; i < width; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1)
                return 1'b1;
        return 1'b0;
    endfunction

    task automatic check_outputs(input string when);
        logic [OUTPUTS-1:0] now;
        now[0]  = bad(prdata, 32);
        now[1]  = bad(pready, 1);
        now[2]  = bad(pslverr, 1);
        now[3]  = bad(host_rd_refused, 1);
        now[4]  = bad(host_data_valid, 1);
        now[5]  = bad(host_data, NUM_DQ * 8);
        now[6]  = bad(dram_rd, 1);
        now[7]  = bad(dram_pattern, 2);
        now[8]  = bad(open_req, 1);
        now[9]  = bad(ph, 3);
        now[10] = bad(gate_rst, 1);
        now[11] = bad(force_open, 1);
        now[12] = bad(even_code, 7);
        now[13] = bad(odd_code, 7);
        now[14] = bad(trim_even, NUM_DQ * 6);
        now[15] = bad(trim_odd, NUM_DQ * 6);
        now[16] = bad(dq_cal, 1);
        now[17] = bad(sampler_cal, 1);
        now[18] = bad(vref_code, 7);
        now[19] = bad(train_busy, 1);
        now[20] = bad(train_done, 1);
        now[21] = bad(train_fail, 1);
        now[22] = bad(host_rd_lost, 1);
        if (|now)
            $display("logic_reset_tb: unknown outputs %b %s", now, when);
        unknown |= now;
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        // The write sides of the word FIFOs see no clock, so the reset must
        // arrive as a falling edge, as it does at power-up.
        #200 rst_n = 1'b0;
        repeat (5) @(posedge clk);
        #100 rst_n = 1'b1;

        @(posedge clk);
        #100 check_outputs("one cycle after reset");

        repeat (5) @(posedge clk);
        #100 check_outputs("six cycles after reset");

        // Read every address, so prdata and pslverr show each register
        for (int address = 0; address < 256; address += 4) begin
            paddr = 8'(address);
            psel  = 1'b1;
            @(posedge clk);
            #100 penable = 1'b1;
            #100 check_outputs($sformatf("reading 0x%02h", paddr));
            @(posedge clk);
            #100 psel = 1'b0;
            penable = 1'b0;
        end

        @(posedge clk);
        #100 check_outputs("after the reads");

        $display("reset_unknown_outputs = %0d", $countones(unknown));
        $finish(0);
    end

endmodule
