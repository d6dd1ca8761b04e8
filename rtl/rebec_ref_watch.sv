// =============================================================================
// rebec_ref_watch.sv  reference-loss detector in the clk_div domain
// =============================================================================

`timescale 1ps / 1ps

module rebec_ref_watch #(
    parameter int QUIET  = 8,
    parameter int RETURN = 4
) (
    input  logic clk_ref,
    input  logic clk_div,
    input  logic rst_n,
    input  logic parked,
    output logic lost
);

    // -------------------------------------------------------------------------
    // Reference count
    // -------------------------------------------------------------------------

    // A two-bit Gray count is watched rather than a toggle, because a divider
    // at half the reference rate would sample a toggle at the same level
    // every edge. The count reads as moving for a divider down to a third of
    // the reference rate. Any state is a valid start, so its reset needs no
    // release synchroniser.
    logic [1:0] ref_count;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) ref_count <= '0;
        else        ref_count <= {ref_count[0], ~ref_count[1]};

    // -------------------------------------------------------------------------
    // Divider side
    // -------------------------------------------------------------------------

    // The crossings from clk_ref end at count_sync[0] and parked_sync[0], the
    // first flops of two-flop synchronisers. The Gray count's path wants a
    // maximum delay of one clk_div period, so that its bits arrive in order,
    // and parked's may be cut. lost returns to clk_ref through lost_sync in
    // rebec_ctrl and reaches the outputs through their gates.
    logic [1:0]                  reset_sync;
    logic [1:0]                  count_sync [2];
    logic [1:0]                  count_last;
    logic [1:0]                  parked_sync;
    logic [$clog2(QUIET+1)-1:0]  idle;
    logic [$clog2(RETURN+1)-1:0] active;
    logic                        moved, quiet;

    always_ff @(posedge clk_div or negedge rst_n)
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign moved = count_sync[1] != count_last;
    assign quiet = !moved && idle == QUIET - 1;

    always_ff @(posedge clk_div or negedge reset_sync[1])
        if (!reset_sync[1]) begin
            count_sync[0] <= '0;
            count_sync[1] <= '0;
            count_last    <= '0;
            parked_sync   <= '0;
            idle          <= '0;
            active        <= '0;
            lost          <= 1'b0;
        end else begin
            count_sync[0] <= ref_count;
            count_sync[1] <= count_sync[0];
            count_last    <= count_sync[1];
            parked_sync   <= {parked_sync[0], parked};

            // divider edges since the count last moved
            if (moved)              idle <= '0;
            else if (idle != QUIET) idle <= idle + 1'b1;

            // Lost after QUIET edges with no move. It clears after RETURN
            // moves in a row, and only once the sequencer reports that it
            // holds its restart, so that no output moves as lost falls.
            if (!lost) begin
                active <= '0;
                if (quiet)
                    lost <= 1'b1;
            end else begin
                if (quiet)
                    active <= '0;
                else if (moved && active != RETURN)
                    active <= active + 1'b1;
                if (active == RETURN && parked_sync[1])
                    lost <= 1'b0;
            end
        end

endmodule
