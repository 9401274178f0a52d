// ----------------------------------------------------------------------------
// kg_read_account.sv   Window and word accounting of host reads
// ----------------------------------------------------------------------------

module kg_read_account #(
    parameter int NUM_DQ = 8
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 active,

    // Gate events
    input  logic                 host_launch,
    input  logic                 window_event,
    input  logic                 window_level,
    input  logic                 short_event,

    // FIFO heads
    input  logic [NUM_DQ-1:0]    not_empty,
    input  logic [NUM_DQ-1:0]    two_ready,
    input  logic [NUM_DQ-1:0]    head_window,
    input  logic [NUM_DQ-1:0]    next_window,

    // Word handling
    output logic                 deliver,
    output logic [NUM_DQ-1:0]    drop,
    output logic                 flush,
    output logic                 lost_read,
    output logic [1:0]           lost
);

    // Ages count clk edges from open_req. A window toggle crosses by age 4
    // at every phase and the next read's toggle not before age 5. A read's
    // last word and its close cross by age 7, and the read after next
    // cannot write a word before age 9.
    localparam int DEPTH         = 4;
    localparam logic [3:0] WINDOW_LATEST = 4'd4;
    localparam logic [3:0] DECIDE_AGE    = 4'd7;

    // ------------------------------------------------------------------------
    // Reads in flight
    // ------------------------------------------------------------------------

    logic [3:0]       age [DEPTH];
    logic [DEPTH-1:0] valid;
    logic [DEPTH-1:0] seen;
    logic [DEPTH-1:0] parity;
    logic [DEPTH-1:0] short_window;
    logic [1:0]       head;
    logic [2:0]       used;
    logic             second;
    logic             second_deliver;
    logic             drop_parity;

    logic [1:0]       window_target;
    logic             window_found;
    logic [1:0]       short_target;
    logic             short_found;

    // Oldest read still waiting for its window, and newest read holding one
    always_comb begin
        window_target = head;
        window_found  = 1'b0;
        short_target  = head;
        short_found   = 1'b0;
        for (int rank = 0; rank < DEPTH; rank++) begin
            logic [1:0] index;
            index = head + 2'(rank);
            if (!window_found && valid[index] && !seen[index] && age[index] <= WINDOW_LATEST) begin
                window_target = index;
                window_found  = 1'b1;
            end
            if (valid[index] && seen[index]) begin
                short_target = index;
                short_found  = 1'b1;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Decision on the oldest read
    // ------------------------------------------------------------------------

    logic decide;
    logic whole;
    logic full;

    assign full   = (used == 3'(DEPTH));
    assign decide = valid[head] && age[head] >= DECIDE_AGE && !second;
    assign whole  = active && seen[head] && !short_window[head] && (&two_ready) &&
                    (head_window == {NUM_DQ{parity[head]}}) &&
                    (next_window == {NUM_DQ{parity[head]}});

    assign deliver = (decide && whole) || (second && second_deliver);
    assign flush   = active && host_launch && used == 3'd0 && !second;

    always_comb begin
        drop = '0;
        for (int dq = 0; dq < NUM_DQ; dq++) begin
            if (decide && !whole && active && seen[head])
                drop[dq] = not_empty[dq] && head_window[dq] == parity[head];
            else if (second && !second_deliver && active)
                drop[dq] = not_empty[dq] && head_window[dq] == drop_parity;
        end
    end

    // A read refused for a full queue is counted but has no place in the
    // order, which reads 3 clk apart never reach
    assign lost_read = decide && !whole;
    assign lost      = 2'(decide && !whole) + 2'(host_launch && full && !decide);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            valid          <= '0;
            seen           <= '0;
            parity         <= '0;
            short_window   <= '0;
            head           <= 2'd0;
            used           <= 3'd0;
            second         <= 1'b0;
            second_deliver <= 1'b0;
            drop_parity    <= 1'b0;
            for (int index = 0; index < DEPTH; index++)
                age[index] <= 4'd0;
        end else begin
            for (int index = 0; index < DEPTH; index++)
                if (age[index] != 4'd15)
                    age[index] <= age[index] + 4'd1;

            // Short first, because a short close always comes before the
            // next opening even when both cross in one cycle
            if (short_event && short_found)
                short_window[short_target] <= 1'b1;

            if (window_event && window_found) begin
                seen[window_target]   <= 1'b1;
                parity[window_target] <= window_level;
            end

            // Second word row of a delivered or dropped read
            second <= decide && seen[head] && active;
            if (decide) begin
                second_deliver <= whole;
                drop_parity    <= parity[head];
            end

            if (decide) begin
                valid[head] <= 1'b0;
                head        <= head + 2'd1;
            end

            if (host_launch && (!full || decide)) begin
                valid[head + used[1:0]]        <= 1'b1;
                seen[head + used[1:0]]         <= 1'b0;
                parity[head + used[1:0]]       <= 1'b0;
                short_window[head + used[1:0]] <= 1'b0;
                age[head + used[1:0]]          <= 4'd1;
            end

            used <= used + 3'(host_launch && (!full || decide)) - 3'(decide);
        end
    end

endmodule
