// =============================================================================
// ref_watch_tb.sv  reference watch over divider to reference ratios
// =============================================================================

`timescale 1ps / 1ps

module ref_watch_tb;

    localparam int PERIOD = 3200;
    localparam int CYCLES = 1000;
    localparam int QUIET  = 8;
    localparam int RUNS   = 8;

    // clk_div over clk_ref in thousandths, a third to six times
    int ratios [RUNS] = '{400, 500, 750, 1000, 1500, 2000, 3000, 6000};

    logic       clk_ref = 1'b0;
    logic       clk_div = 1'b0;
    logic       rst_n = 1'b0;
    logic       ref_on = 1'b1;
    logic       vlow = 1'b0;
    logic       vhigh = 1'b0;
    logic       reg_we = 1'b0;
    logic [1:0] reg_addr = 2'd1;
    logic [7:0] reg_wdata = 8'd0;
    logic [8:0] reg_rdata;
    logic [3:0] band;
    logic       inj_en, gain, hold, locked, cal_fail;
    int         div_half = PERIOD / 2;

    rebec_ctrl dut (.*);

    // the reference stops low
    always #(PERIOD / 2) clk_ref = ref_on ? ~clk_ref : 1'b0;

    initial forever #(div_half) clk_div = ~clk_div;

    int trips = 0;
    always @(posedge dut.ref_lost) trips++;

    int runs = 0, false_trips = 0, missed_stops = 0, stuck_losses = 0;
    int edges, worst_edges = 0;

    initial begin
        foreach (ratios[run]) begin
            // 7 ps off the ratio, so that the edges slide past each other
            rst_n    = 1'b0;
            div_half = PERIOD * 500 / ratios[run] + 7;
            ref_on   = 1'b1;
            #(4 * PERIOD);
            rst_n = 1'b1;

            // running reference: no trip
            trips = 0;
            repeat (CYCLES) @(posedge clk_ref);
            false_trips += trips;

            // stopped: lost within QUIET + 4 divider edges
            @(negedge clk_ref);
            ref_on = 1'b0;
            edges  = 0;
            while (!dut.ref_lost && edges < 10 * QUIET) begin
                @(posedge clk_div);
                edges++;
                #1;
            end
            if (!dut.ref_lost || edges > QUIET + 4) missed_stops++;
            if (edges > worst_edges) worst_edges = edges;

            // back: lost clears, and no trip after it
            ref_on = 1'b1;
            repeat (64) @(posedge clk_ref);
            if (dut.ref_lost || locked || gain || inj_en || !hold) stuck_losses++;
            trips = 0;
            repeat (CYCLES) @(posedge clk_ref);
            false_trips += trips;
            runs++;
        end
        $display("watch_runs = %0d", runs);
        $display("watch_false_trips = %0d", false_trips);
        $display("watch_missed_stops = %0d", missed_stops);
        $display("watch_stuck_losses = %0d", stuck_losses);
        $display("watch_worst_edges = %0d", worst_edges);
        $finish;
    end

endmodule
