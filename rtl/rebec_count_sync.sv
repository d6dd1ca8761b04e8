// =============================================================================
// rebec_count_sync.sv  Gray count synchroniser into the clk_ref domain
// =============================================================================

`timescale 1ps / 1ps

module rebec_count_sync #(
    parameter int WIDTH = 10
) (
    input  logic             clk_ref,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] gray,
    output logic [WIDTH-1:0] count
);

    logic [WIDTH-1:0] stage [2];
    logic [WIDTH-1:0] binary;

    // In lock clk_div rises with clk_ref, so the count is sampled on the
    // falling edge, half a reference cycle away from its change.
    always_ff @(negedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            stage[0] <= '0;
            stage[1] <= '0;
        end else begin
            stage[0] <= gray;
            stage[1] <= stage[0];
        end

    function automatic logic [WIDTH-1:0] to_binary(input logic [WIDTH-1:0] code);
        for (int i = WIDTH - 1; i >= 0; i--)
            to_binary[i] = ^(code >> i);
    endfunction

    assign binary = to_binary(stage[1]);

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) count <= '0;
        else        count <= binary;

endmodule
