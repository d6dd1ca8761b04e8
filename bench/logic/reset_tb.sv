// =============================================================================
// reset_tb.sv  unknown outputs of the sequencer after reset
// =============================================================================

`timescale 1ps / 1ps

module reset_tb;

    localparam int PERIOD = 3200;
    localparam int CYCLES = 2000;
    localparam int OUTPUTS = 7;

    logic       clk_ref = 1'b0;
    logic       clk_div = 1'b0;
    logic       rst_n = 1'b1;
    logic       vlow = 1'b1;
    logic       vhigh = 1'b0;
    logic       reg_we = 1'b0;
    logic [1:0] reg_addr = 2'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic [8:0] reg_rdata;
    logic [3:0] band;
    logic       inj_en, gain, hold, locked, cal_fail;

    rebec_ctrl dut (.*);

    always #(PERIOD / 2) clk_ref = ~clk_ref;

    // divider a little fast, off the reference's edges
    initial begin
        #700;
        forever #(PERIOD / 2 - 20) clk_div = ~clk_div;
    end

    logic [OUTPUTS-1:0] unknown = '0;
    int samples = 0;

    initial begin
        #100 rst_n = 1'b0;
        repeat (10) @(posedge clk_ref);
        #100 rst_n = 1'b1;

        // every cycle from the release, a read address each
        repeat (CYCLES) begin
            @(negedge clk_ref);
            reg_addr = reg_addr + 1'b1;
            vlow = 1'b0;
            #1;
            unknown |= {$isunknown(reg_rdata), $isunknown(band), $isunknown(inj_en),
                        $isunknown(gain), $isunknown(hold), $isunknown(locked),
                        $isunknown(cal_fail)};
            samples++;
        end
        $display("reset_samples = %0d", samples);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
