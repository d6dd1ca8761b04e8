// =============================================================================
// rebec_count_window.sv  count error and vctrl window over 64 cycles
// =============================================================================

`timescale 1ps / 1ps

module rebec_count_window #(
    parameter int WIDTH  = 10,
    parameter int WINDOW = 64,
    parameter int GAP    = 8
) (
    input  logic                    clk_ref,
    input  logic                    rst_n,
    input  logic                    restart,
    input  logic [WIDTH-1:0]        count,
    input  logic                    vlow,
    input  logic                    vhigh,
    output logic                    done,
    output logic signed [WIDTH:0]   count_error,
    output logic                    in_window,
    output logic                    below,
    output logic                    above
);

    localparam int LENGTH = GAP + WINDOW;

    logic [$clog2(LENGTH)-1:0] cycle;
    logic [WIDTH-1:0]          start;
    logic [WIDTH-1:0]          edges;
    logic                      never_out, all_low, all_high;

    // Windows follow each other with no gap; restart (a band or hold change)
    // puts the settling gap in front of the next one.
    logic settling;
    logic last;

    assign edges = count - start;
    assign last  = cycle == (settling ? GAP - 1 : WINDOW - 1);

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            cycle       <= '0;
            settling    <= 1'b1;
            start       <= '0;
            never_out   <= 1'b1;
            all_low     <= 1'b1;
            all_high    <= 1'b1;
            done        <= 1'b0;
            count_error <= '0;
            in_window   <= 1'b0;
            below       <= 1'b0;
            above       <= 1'b0;
        end else if (restart) begin
            cycle    <= '0;
            settling <= 1'b1;
            done     <= 1'b0;
        end else begin
            cycle <= last ? '0 : cycle + 1'b1;
            done  <= !settling && last;

            // window result
            if (!settling && last) begin
                count_error <= $signed({1'b0, edges}) - WINDOW;
                in_window   <= never_out & ~vlow & ~vhigh;
                below       <= all_low & vlow;
                above       <= all_high & vhigh;
            end

            // next window's start, or this window's vctrl flags
            if (last) begin
                settling  <= 1'b0;
                start     <= count;
                never_out <= 1'b1;
                all_low   <= 1'b1;
                all_high  <= 1'b1;
            end else if (!settling) begin
                never_out <= never_out & ~vlow & ~vhigh;
                all_low   <= all_low & vlow;
                all_high  <= all_high & vhigh;
            end
        end

endmodule
