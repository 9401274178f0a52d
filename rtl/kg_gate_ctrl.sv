// ----------------------------------------------------------------------------
// kg_gate_ctrl.sv   Receive-enable launch from the read command
// ----------------------------------------------------------------------------

module kg_gate_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dram_rd,
    input  logic       force_open,
    input  logic [5:0] rl,
    input  logic [5:0] gate_offset,
    output logic       open_req,
    output logic [2:0] ph
);

    // Longest lead is rl 63 plus 7 whole clocks of gate_offset
    localparam int HISTORY = 70;

    logic [HISTORY-1:0] history;
    logic [6:0]         lead;
    logic               launch;

    // history[j] holds dram_rd from j + 1 cycles back, so the flop below
    // rises exactly lead cycles after the command.
    assign lead   = {1'b0, rl} + {4'd0, gate_offset[5:3]};
    assign launch = (lead >= 7'd2) && history[lead - 7'd2];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history  <= '0;
            open_req <= 1'b0;
            ph       <= 3'd0;
        end else begin
            history  <= {history[HISTORY-2:0], dram_rd};
            open_req <= launch && !force_open;
            ph       <= gate_offset[2:0];
        end
    end

endmodule
