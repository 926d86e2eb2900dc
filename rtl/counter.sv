// Test-mode frequency counter: counts DIVCLK edges over a window of 4 x 2^WSEL REFCLK cycles.
// A rising START (synchronised and edge-detected in the REFCLK domain) opens the window, which
// reaches the DIVCLK counter through a two-flop synchroniser, so both window edges take the same
// path. DONE rises one REFCLK cycle after the window closes, on the edge that latches COUNT, and
// the count is cleared asynchronously from the next edge until a START opens the next window.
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

    localparam logic [1:0] IDLE   = 2'd0;
    localparam logic [1:0] WINDOW = 2'd1;
    localparam logic [1:0] LATCH  = 2'd2;
    localparam logic [1:0] CLEAR  = 2'd3;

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
    logic        start_pending;
    logic [13:0] count_latched;
    logic [13:0] shift;

    wire  [3:0]  wsel_limited = (WSEL > 4'd8) ? 4'd8 : WSEL;
    wire  [10:0] window_cycles = 11'd4 << wsel_limited;
    logic [13:0] count;

    // The count must be still one REFCLK cycle after the window closes: its last edge comes at
    // most two DIVCLK cycles after the window falls (7.3 ns at 275 MHz). The clear is set one
    // cycle after the latch, so its reset of the count never meets the latch's hold window. A
    // START seen in that cycle waits for the clear and opens the window on the next edge.
    // Releasing the clear on the opening edge is safe because the synchroniser is cleared with
    // the count, so the enable reaches the counter two DIVCLK edges later.
    always_ff @(posedge REFCLK or negedge RST_N) begin
        if (!RST_N) begin
            state         <= IDLE;
            timer         <= 10'd0;
            window        <= 1'b0;
            clear         <= 1'b1;
            done          <= 1'b0;
            start_pending <= 1'b0;
            count_latched <= 14'd0;
            shift         <= 14'd0;
        end else begin
            case (state)
                IDLE: begin
                    if (start_rise || start_pending) begin
                        timer         <= 10'(window_cycles - 11'd1);
                        window        <= 1'b1;
                        clear         <= 1'b0;
                        done          <= 1'b0;
                        start_pending <= 1'b0;
                        state         <= WINDOW;
                    end
                end

                WINDOW: begin
                    if (timer == 10'd0) begin
                        window <= 1'b0;
                        state  <= LATCH;
                    end else begin
                        timer <= timer - 10'd1;
                    end
                end

                LATCH: begin
                    count_latched <= count;
                    done          <= 1'b1;
                    state         <= CLEAR;
                end

                CLEAR: begin
                    clear <= 1'b1;
                    state <= IDLE;
                    if (start_rise) begin
                        done          <= 1'b0;
                        start_pending <= 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase

            // Shift-out
            if (state == LATCH)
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
