// =============================================================================
// wake_seq.sv : wake-up sequencer raising VALID after three periods
// =============================================================================
`timescale 1ns / 1ps

module wake_seq (
    input  logic clk,
    input  logic en,
    input  logic ready,
    output logic valid
);

    // EN or ready low clears at once; release waits for two clock edges
    logic       clear_n;
    logic [2:0] stage;

    assign clear_n = en & ready;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n)
            stage <= 3'b000;
        else
            stage <= {stage[1:0], 1'b1};
    end

    assign valid = stage[2];

endmodule
