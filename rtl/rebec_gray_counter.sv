// =============================================================================
// rebec_gray_counter.sv  divider edge counter in Gray code
// =============================================================================

`timescale 1ps / 1ps

module rebec_gray_counter #(
    parameter int WIDTH = 10
) (
    input  logic             clk_div,
    input  logic             rst_n,
    output logic [WIDTH-1:0] gray
);

    logic [1:0]       reset_sync;
    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] next;

    // reset release
    always_ff @(posedge clk_div or negedge rst_n)
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};

    function automatic logic [WIDTH-1:0] to_binary(input logic [WIDTH-1:0] code);
        for (int i = WIDTH - 1; i >= 0; i--)
            to_binary[i] = ^(code >> i);
    endfunction

    // The Gray code itself is the register, so that one bit changes an edge
    // and the clk_ref domain never samples a carry in flight.
    assign binary = to_binary(gray);
    assign next   = binary + 1'b1;

    always_ff @(posedge clk_div or negedge reset_sync[1])
        if (!reset_sync[1]) gray <= '0;
        else                gray <= next ^ (next >> 1);

endmodule
