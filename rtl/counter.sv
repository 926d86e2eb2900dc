// Test-mode frequency counter: counts DIVCLK edges over a window of 4 x 2^WSEL REFCLK cycles.
// A rising START (synchronised and edge-detected in the REFCLK domain) opens the window, which
// reaches the DIVCLK counter through a two-flop synchroniser, so both window edges take the same
// path. The counter is held cleared asynchronously from the REFCLK side whenever no window is in
// progress, and DONE rises exactly two REFCLK cycles after the window closes, when COUNT is latched.
// The latched count is shifted out MSB first on SDO, one bit per falling SCK edge.

`timescale 1ns / 1ps

module counter (
    input  wire        REFCLK,
    input  wire        RST_N,
    input  wire        START,
    input  wire [3:0]  WSEL,
    input  wire        SCK,
    input  wire        DIVCLK,
    output wire        SDO,
    output wire        DONE,
    output wire [13:0] COUNT
);

    localparam logic [1:0] IDLE    = 2'd0;
    localparam logic [1:0] WINDOW  = 2'd1;
    localparam logic [1:0] CLOSING = 2'd2;
    localparam logic [1:0] READY   = 2'd3;

    // START and SCK synchronisers
    logic [1:0] start_sync;
    logic       start_last;
    logic [1:0] sck_sync;
    logic       sck_last;

    always_ff @(posedge REFCLK or negedge RST_N) begin
        if (!RST_N) begin
            start_sync <= 2'b00;
            start_last <= 1'b0;
            sck_sync   <= 2'b00;
            sck_last   <= 1'b0;
        end else begin
            start_sync <= {start_sync[0], START};
            start_last <= start_sync[1];
            sck_sync   <= {sck_sync[0], SCK};
            sck_last   <= sck_sync[1];
        end
    end

    wire start_rise = start_sync[1] & ~start_last;
    wire sck_fall   = sck_last & ~sck_sync[1];

    // Window timer and sequence
    logic [1:0]  state;
    logic [9:0]  timer;
    logic        window;
    logic        clear;
    logic        done;
    logic        closing_wait;
    logic [13:0] count_latched;
    logic [13:0] shift;

    wire  [3:0]  wsel_limited = (WSEL > 4'd8) ? 4'd8 : WSEL;
    wire  [10:0] window_cycles = 11'd4 << wsel_limited;
    logic [13:0] count;

    // The clear is set by reset and on the edge that latches COUNT (the count flops reset well
    // after that edge), and released on the edge that opens the window. Its release can't race
    // the count because the synchroniser flops are cleared with it, so the enable reaches the
    // counter two DIVCLK edges later.
    always_ff @(posedge REFCLK or negedge RST_N) begin
        if (!RST_N) begin
            state         <= IDLE;
            timer         <= 10'd0;
            window        <= 1'b0;
            clear         <= 1'b1;
            done          <= 1'b0;
            closing_wait  <= 1'b0;
            count_latched <= 14'd0;
            shift         <= 14'd0;
        end else begin
            case (state)
                IDLE, READY: begin
                    if (start_rise) begin
                        timer     <= 10'(window_cycles - 11'd1);
                        window    <= 1'b1;
                        clear     <= 1'b0;
                        done      <= 1'b0;
                        state     <= WINDOW;
                    end
                end

                WINDOW: begin
                    if (timer == 10'd0) begin
                        window       <= 1'b0;
                        closing_wait <= 1'b0;
                        state        <= CLOSING;
                    end else begin
                        timer <= timer - 10'd1;
                    end
                end

                CLOSING: begin
                    closing_wait <= 1'b1;
                    if (closing_wait) begin
                        count_latched <= count;
                        clear         <= 1'b1;
                        done          <= 1'b1;
                        state         <= READY;
                    end
                end

                default: state <= IDLE;
            endcase

            // Shift-out
            if (state == CLOSING && closing_wait)
                shift <= count;
            else if (sck_fall)
                shift <= {shift[12:0], 1'b0};
        end
    end

    // DIVCLK domain: window synchroniser and saturating counter
    logic [1:0] enable_sync;

    always_ff @(posedge DIVCLK or posedge clear) begin
        if (clear)
            enable_sync <= 2'b00;
        else
            enable_sync <= {enable_sync[0], window};
    end

    always_ff @(posedge DIVCLK or posedge clear) begin
        if (clear)
            count <= 14'd0;
        else if (enable_sync[1] && count != 14'h3fff)
            count <= count + 14'd1;
    end

    assign SDO   = shift[13];
    assign DONE  = done;
    assign COUNT = count_latched;

endmodule
