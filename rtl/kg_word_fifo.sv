// ----------------------------------------------------------------------------
// kg_word_fifo.sv   Word FIFO from word_clk to clk
// ----------------------------------------------------------------------------

module kg_word_fifo (
    input  logic       rst_n,

    input  logic       word_clk,
    input  logic [7:0] word,

    input  logic       clk,
    input  logic       pop,
    input  logic       flush,
    output logic       not_empty,
    output logic [7:0] head
);

    localparam int ADDR_BITS = 3;
    localparam int DEPTH     = 1 << ADDR_BITS;

    function automatic logic [ADDR_BITS:0] to_gray(input logic [ADDR_BITS:0] value);
        return value ^ (value >> 1);
    endfunction

    function automatic logic [ADDR_BITS:0] from_gray(input logic [ADDR_BITS:0] gray);
        logic [ADDR_BITS:0] value;
        value[ADDR_BITS] = gray[ADDR_BITS];
        for (int i = ADDR_BITS - 1; i >= 0; i--)
            value[i] = value[i+1] ^ gray[i];
        return value;
    endfunction

    logic [7:0]           storage [DEPTH];
    logic [ADDR_BITS:0]   write_bin;
    logic [ADDR_BITS:0]   write_gray;
    logic [ADDR_BITS:0]   read_bin;
    logic [ADDR_BITS:0]   read_gray;
    logic [ADDR_BITS:0]   read_gray_at_write;
    logic [ADDR_BITS:0]   write_gray_at_read;
    logic                 full;

    // ------------------------------------------------------------------------
    // Write side
    // ------------------------------------------------------------------------

    // The write side is reset asynchronously because word_clk does not run
    // before the first burst. The read pointer seen here is stale between
    // bursts, which only makes the FIFO look fuller than it is.
    kg_sync2 #(.WIDTH(ADDR_BITS + 1)) read_pointer_sync (
        .clk   (word_clk),
        .rst_n (rst_n),
        .d     (read_gray),
        .q     (read_gray_at_write)
    );

    assign full = (write_gray == {~read_gray_at_write[ADDR_BITS:ADDR_BITS-1],
                                  read_gray_at_write[ADDR_BITS-2:0]});

    always_ff @(posedge word_clk or negedge rst_n) begin
        if (!rst_n) begin
            write_bin  <= '0;
            write_gray <= '0;
            for (int i = 0; i < DEPTH; i++)
                storage[i] <= 8'd0;
        end else if (!full) begin
            storage[write_bin[ADDR_BITS-1:0]] <= word;
            write_bin  <= write_bin + 1'b1;
            write_gray <= to_gray(write_bin + 1'b1);
        end
    end

    // ------------------------------------------------------------------------
    // Read side
    // ------------------------------------------------------------------------

    kg_sync2 #(.WIDTH(ADDR_BITS + 1)) write_pointer_sync (
        .clk   (clk),
        .rst_n (rst_n),
        .d     (write_gray),
        .q     (write_gray_at_read)
    );

    assign not_empty = (read_gray != write_gray_at_read);
    assign head      = storage[read_bin[ADDR_BITS-1:0]];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            read_bin  <= '0;
            read_gray <= '0;
        end else if (flush) begin
            read_bin  <= from_gray(write_gray_at_read);
            read_gray <= write_gray_at_read;
        end else if (pop && not_empty) begin
            read_bin  <= read_bin + 1'b1;
            read_gray <= to_gray(read_bin + 1'b1);
        end
    end

endmodule
