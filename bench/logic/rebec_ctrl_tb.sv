// =============================================================================
// rebec_ctrl_tb.sv  clock and edge driver around the sequencer
// =============================================================================

`timescale 1ps / 1ps

module rebec_ctrl_tb;

    localparam int SLOTS = 4;
    localparam logic [15:0] NONE = 16'hffff;

    // set by the cocotb bench at the start of every reference cycle
    logic                    cycle = 1'b0;
    logic                    ref_on = 1'b1;
    logic [15:0]             period = 16'd3200;
    logic [15:0]             lead = 16'd0;
    logic [15:0]             div_high = 16'd1600;
    logic [SLOTS*16-1:0]     div_rise = {SLOTS{NONE}};
    logic                    rst_n = 1'b0;
    logic                    vlow = 1'b1;
    logic                    vhigh = 1'b0;
    logic                    reg_we = 1'b0;
    logic [1:0]              reg_addr = 2'd0;
    logic [7:0]              reg_wdata = 8'd0;

    logic       clk_ref = 1'b0;
    logic       clk_div = 1'b0;
    logic [8:0] reg_rdata;
    logic [3:0] band;
    logic       inj_en, gain, hold, locked, cal_fail;

    rebec_ctrl dut (.*);

    // Edges are nonblocking with a delay, so a divider pulse may run on
    // into the next cycle.
    always @(cycle) begin
        if (ref_on) begin
            clk_ref <= #(lead) 1'b1;
            clk_ref <= #(lead + period / 2) 1'b0;
        end
        for (int slot = 0; slot < SLOTS; slot++)
            if (div_rise[slot*16 +: 16] != NONE) begin
                clk_div <= #(div_rise[slot*16 +: 16]) 1'b1;
                clk_div <= #(div_rise[slot*16 +: 16] + div_high) 1'b0;
            end
    end

    // injection may change only in the reference's low phase
    int high_phase_changes = 0;
    always @(inj_en)
        if (clk_ref && rst_n) high_phase_changes++;

    // time and divider edges from the last reference edge to ref_lost, and
    // a count of output edges that the bench reads before and after
    time last_ref_rise = 0;
    time lost_rise = 0;
    int  div_since_ref = 0;
    int  lost_div_edges = 0;
    int  output_edges [4] = '{0, 0, 0, 0};

    always @(posedge clk_ref) begin
        last_ref_rise = $time;
        div_since_ref = 0;
    end
    always @(posedge clk_div)
        div_since_ref++;
    always @(posedge dut.ref_lost) begin
        lost_rise = $time;
        lost_div_edges = div_since_ref;
    end
    always @(locked) output_edges[0]++;
    always @(gain)   output_edges[1]++;
    always @(inj_en) output_edges[2]++;
    always @(hold)   output_edges[3]++;

    // outputs and the counting window, read once a cycle
    wire [31:0] observe = {7'd0, dut.ref_lost, dut.window.count_error, dut.window.done,
                           dut.state, band, hold, gain, inj_en, locked, cal_fail};

endmodule
