// =============================================================================
// rebec_ctrl.sv  start-up sequencer, lock detector and registers
// =============================================================================

`timescale 1ps / 1ps

module rebec_ctrl #(
    parameter int PARK_CYCLES  = 128,
    parameter int WINDOW       = 64,
    parameter int GAP          = 8,
    parameter int LOCK_WINDOWS = 3,
    parameter int FAIL_WINDOWS = 64,
    parameter int GAIN_DELAY   = 16
) (
    input  logic       clk_ref,
    input  logic       clk_div,
    input  logic       rst_n,
    input  logic       vlow,
    input  logic       vhigh,
    input  logic       reg_we,
    input  logic [1:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [8:0] reg_rdata,
    output logic [3:0] band,
    output logic       inj_en,
    output logic       gain,
    output logic       hold,
    output logic       locked,
    output logic       cal_fail
);

    localparam int WIDTH = 10;

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------

    localparam logic [1:0] ADDR_CTRL   = 2'd0;
    localparam logic [1:0] ADDR_STATUS = 2'd1;
    localparam logic [1:0] ADDR_BAND   = 2'd2;

    typedef enum logic [2:0] {
        PARK    = 3'd0,
        SEARCH  = 3'd1,
        ACQUIRE = 3'd2,
        INJECT  = 3'd3,
        LOCKED  = 3'd4,
        DOWN    = 3'd5,
        FAIL    = 3'd6,
        PICK    = 3'd7
    } state_t;

    state_t     state;
    logic [1:0] reset_sync;
    logic       rst_ref_n;
    logic       override, inj_off;
    logic [3:0] override_code;
    logic       ctrl_write;
    logic       locked_ref, gain_ref, hold_ref, inj_en_ref;
    logic       ref_lost;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};
    assign rst_ref_n = reset_sync[1];

    assign ctrl_write = reg_we && reg_addr == ADDR_CTRL;

    always_ff @(posedge clk_ref or negedge rst_ref_n)
        if (!rst_ref_n) begin
            override      <= 1'b0;
            override_code <= '0;
            inj_off       <= 1'b0;
        end else if (ctrl_write) begin
            override      <= reg_wdata[0];
            override_code <= reg_wdata[4:1];
            inj_off       <= reg_wdata[5];
        end

    always_comb
        case (reg_addr)
            ADDR_CTRL:   reg_rdata = {3'b000, inj_off, override_code, override};
            ADDR_STATUS: reg_rdata = {ref_lost, hold, gain, inj_en, state, cal_fail, locked};
            ADDR_BAND:   reg_rdata = {5'b00000, band};
            default:     reg_rdata = '0;
        endcase

    // -------------------------------------------------------------------------
    // Divider count and vctrl window
    // -------------------------------------------------------------------------

    logic [WIDTH-1:0]      gray, count;
    logic [1:0]            low_sync, high_sync;
    logic                  restart, done, in_window, below, above;
    logic signed [WIDTH:0] count_error;

    rebec_gray_counter #(.WIDTH(WIDTH)) counter (
        .clk_div (clk_div),
        .rst_n   (rst_n),
        .gray    (gray)
    );

    rebec_count_sync #(.WIDTH(WIDTH)) sampler (
        .clk_ref (clk_ref),
        .rst_n   (rst_ref_n),
        .gray    (gray),
        .count   (count)
    );

    always_ff @(posedge clk_ref or negedge rst_ref_n)
        if (!rst_ref_n) begin
            low_sync  <= 2'b11;
            high_sync <= 2'b00;
        end else begin
            low_sync  <= {low_sync[0], vlow};
            high_sync <= {high_sync[0], vhigh};
        end

    rebec_count_window #(.WIDTH(WIDTH), .WINDOW(WINDOW), .GAP(GAP)) window (
        .clk_ref     (clk_ref),
        .rst_n       (rst_ref_n),
        .restart     (restart),
        .count       (count),
        .vlow        (low_sync[1]),
        .vhigh       (high_sync[1]),
        .done        (done),
        .count_error (count_error),
        .in_window   (in_window),
        .below       (below),
        .above       (above)
    );

    // -------------------------------------------------------------------------
    // Reference watch
    // -------------------------------------------------------------------------

    logic [1:0] lost_sync;
    logic       lost_ref, parked;

    rebec_ref_watch watch (
        .clk_ref (clk_ref),
        .clk_div (clk_div),
        .rst_n   (rst_n),
        .parked  (parked),
        .lost    (ref_lost)
    );

    // parked tells the watch that the restart holds every output off,
    // injection included, which falls half a cycle after its request
    always_ff @(posedge clk_ref or negedge rst_ref_n)
        if (!rst_ref_n) begin
            lost_sync <= '0;
            parked    <= 1'b0;
        end else begin
            lost_sync <= {lost_sync[0], ref_lost};
            parked    <= lost_sync[1] && !inj_en_ref;
        end
    assign lost_ref = lost_sync[1];

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------

    logic [7:0]            timer;
    logic [6:0]            windows;
    logic [1:0]            good;
    logic [3:0]            code, bit_mask, pick;
    logic                  kept, cleared;
    logic signed [WIDTH:0] keep_error, clear_error;
    logic                  stepped_up, stepped_down;
    logic                  bad_count, inj_request;

    // Magnitudes of the two bracketing errors; keep_error >= 0 > clear_error
    logic keep_nearer;
    assign keep_nearer = keep_error <= -clear_error;

    always_comb begin
        if (!kept)             pick = 4'd0;
        else if (!cleared)     pick = 4'd15;
        else if (keep_nearer)  pick = code;
        else                   pick = code + 1'b1;
    end

    assign bad_count = count_error >= 2 || count_error <= -2;

    always_ff @(posedge clk_ref or negedge rst_ref_n)
        if (!rst_ref_n) begin
            state        <= PARK;
            timer        <= '0;
            windows      <= '0;
            good         <= '0;
            code         <= '0;
            bit_mask     <= 4'b1000;
            kept         <= 1'b0;
            cleared      <= 1'b0;
            keep_error   <= '0;
            clear_error  <= '0;
            stepped_up   <= 1'b0;
            stepped_down <= 1'b0;
            band         <= 4'd8;
            hold_ref     <= 1'b1;
            gain_ref     <= 1'b0;
            inj_request  <= 1'b0;
            locked_ref   <= 1'b0;
            cal_fail     <= 1'b0;
            restart      <= 1'b1;
        end else begin
            restart <= 1'b0;

            if (lost_ref) begin
                // restart from the park; ref_lost holds the outputs off
                // until the watch clears it
                state        <= PARK;
                hold_ref     <= 1'b1;
                gain_ref     <= 1'b0;
                inj_request  <= 1'b0;
                locked_ref   <= 1'b0;
                cal_fail     <= 1'b0;
                stepped_up   <= 1'b0;
                stepped_down <= 1'b0;
                timer        <= '0;
                restart      <= 1'b1;
            end else if (ctrl_write) begin
                // new settings: come down and start again
                state        <= DOWN;
                gain_ref     <= 1'b0;
                locked_ref   <= 1'b0;
                cal_fail     <= 1'b0;
                stepped_up   <= 1'b0;
                stepped_down <= 1'b0;
                timer        <= '0;
            end else case (state)

                // vctrl parked; the first count waits for it
                PARK: begin
                    hold_ref <= 1'b1;
                    timer    <= timer + 1'b1;
                    if (timer == PARK_CYCLES - 1) begin
                        timer   <= '0;
                        restart <= 1'b1;
                        windows <= '0;
                        good    <= '0;
                        if (override) begin
                            band     <= override_code;
                            hold_ref <= 1'b0;
                            state    <= ACQUIRE;
                        end else if (stepped_up || stepped_down) begin
                            hold_ref <= 1'b0;
                            state    <= ACQUIRE;
                        end else begin
                            code     <= '0;
                            bit_mask <= 4'b1000;
                            kept     <= 1'b0;
                            cleared  <= 1'b0;
                            band     <= 4'b1000;
                            state    <= SEARCH;
                        end
                    end
                end

                // binary search on the parked count; a fast band (count
                // at or above the window) keeps its bit
                SEARCH: if (done) begin
                    restart <= 1'b1;
                    if (count_error >= 0) begin
                        code       <= band;
                        kept       <= 1'b1;
                        keep_error <= count_error;
                    end else begin
                        cleared     <= 1'b1;
                        clear_error <= count_error;
                    end
                    if (bit_mask == 4'b0001 && !kept && count_error < 0) begin
                        // every trial slow: band 0 must be counted too
                        band     <= 4'd0;
                        bit_mask <= 4'b0000;
                    end else if (bit_mask == 4'b0001 || bit_mask == 4'b0000) begin
                        state <= PICK;
                    end else begin
                        bit_mask <= bit_mask >> 1;
                        band     <= (count_error >= 0 ? band : code) | (bit_mask >> 1);
                    end
                end

                // the bracketing band with the smaller count error
                PICK: begin
                    band     <= pick;
                    hold_ref <= 1'b0;
                    restart  <= 1'b1;
                    state    <= ACQUIRE;
                end

                // tracking loop alone; vctrl leaving the window steps the
                // band towards it, and lock needs it inside
                ACQUIRE: begin
                    if (done) begin
                        windows <= windows + 1'b1;
                        if (above || below) begin
                            good <= '0;
                            if (override || (above && (band == 4'd15 || stepped_down))
                                         || (below && (band == 4'd0 || stepped_up))) begin
                                state <= FAIL;
                            end else begin
                                band         <= above ? band + 1'b1 : band - 1'b1;
                                stepped_up   <= above;
                                stepped_down <= below;
                                hold_ref     <= 1'b1;
                                timer        <= '0;
                                state        <= PARK;
                            end
                        end else if (count_error == 0 && in_window) begin
                            good <= good + 1'b1;
                            if (good == LOCK_WINDOWS - 1) begin
                                timer <= '0;
                                if (inj_off) begin
                                    locked_ref <= 1'b1;
                                    state      <= LOCKED;
                                end else begin
                                    inj_request <= 1'b1;
                                    state       <= INJECT;
                                end
                            end
                        end else begin
                            good <= '0;
                            if (windows == FAIL_WINDOWS - 1)
                                state <= FAIL;
                        end
                    end
                end

                // gain follows injection, because the high gain without
                // injection would put the crossover near f_ref / 10
                INJECT: begin
                    if (inj_en_ref)
                        timer <= timer + 1'b1;
                    if (timer == GAIN_DELAY - 1) begin
                        gain_ref   <= 1'b1;
                        locked_ref <= 1'b1;
                        good       <= '0;
                        state      <= LOCKED;
                    end
                end

                // loss of lock: a count error of 2 or more in two windows
                // running, or vctrl outside for a whole window
                LOCKED: if (done) begin
                    if (above || below || (bad_count && good == 1)) begin
                        gain_ref   <= 1'b0;
                        locked_ref <= 1'b0;
                        timer      <= '0;
                        state      <= DOWN;
                    end else begin
                        good <= bad_count ? 2'd1 : 2'd0;
                    end
                end

                // gain falls first, injection a cycle later, then a new start
                DOWN: begin
                    gain_ref <= 1'b0;
                    timer    <= timer + 1'b1;
                    if (timer != 0)
                        inj_request <= 1'b0;
                    if (timer != 0 && !inj_en_ref && !inj_request) begin
                        hold_ref     <= 1'b1;
                        timer        <= '0;
                        stepped_up   <= 1'b0;
                        stepped_down <= 1'b0;
                        state        <= PARK;
                    end
                end

                FAIL: begin
                    cal_fail    <= 1'b1;
                    hold_ref    <= 1'b1;
                    gain_ref    <= 1'b0;
                    inj_request <= 1'b0;
                end

                default: state <= PARK;
            endcase
        end

    // Injection changes on the falling edge, in the reference's low phase,
    // so that a pulse is never cut short.
    always_ff @(negedge clk_ref or negedge rst_ref_n)
        if (!rst_ref_n) inj_en_ref <= 1'b0;
        else            inj_en_ref <= inj_request;

    // -------------------------------------------------------------------------
    // Outputs
    // -------------------------------------------------------------------------

    // Without clk_ref the registers above cannot move, so ref_lost forces
    // the safe state at the outputs. It rises only after the reference has
    // been still for several divider edges and falls only while the restart
    // holds these registers off, so each gate sees one input move at a time.
    assign locked = locked_ref & ~ref_lost;
    assign gain   = gain_ref   & ~ref_lost;
    assign inj_en = inj_en_ref & ~ref_lost;
    assign hold   = hold_ref   |  ref_lost;

endmodule
