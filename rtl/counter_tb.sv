// Self-checking testbench of the test-mode counter around a behavioural oscillator

`timescale 1ns / 1fs

module counter_tb;

    localparam real REF_PERIOD = 20.0;
    localparam real SCK_PERIOD = 16 * REF_PERIOD;
    localparam real SLOWEST_PERIOD = 16.0 / 4.4;
    localparam integer PHASES = 16;

    logic        refclk = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic [3:0]  wsel = 4'd0;
    logic        sck = 1'b0;
    logic        divclk = 1'b0;
    wire         sdo;
    wire         done;
    wire  [13:0] count;

    integer failures = 0;
    integer reset_unknowns = 0;

    counter dut (
        .REFCLK(refclk), .RST_N(rst_n), .START(start), .WSEL(wsel),
        .SCK(sck), .DIVCLK(divclk), .SDO(sdo), .DONE(done), .COUNT(count)
    );

    always #(REF_PERIOD / 2) refclk = ~refclk;

    // Behavioural oscillator after the divide-by-16; a period of 0 stops it, and a new period
    // starts it with a rising edge half a period later
    real divclk_period = 0.0;

    initial begin
        forever begin
            if (divclk_period > 0.0) begin
                #(divclk_period / 2) divclk = ~divclk;
            end else begin
                divclk = 1'b0;
                wait (divclk_period > 0.0);
            end
        end
    end

    // Edge and window records
    real window_rise = 0.0;
    real window_fall = 0.0;
    real done_rise = 0.0;
    real count_moved = 0.0;
    real latch_quiet = 0.0;
    always @(posedge dut.window) window_rise = $realtime;
    always @(negedge dut.window) window_fall = $realtime;
    always @(posedge done) done_rise = $realtime;
    always @(dut.count) count_moved = $realtime;

    task automatic fail(input string what);
        failures = failures + 1;
        $display("FAIL at %0.1f ns: %s", $realtime, what);
    endtask

    task automatic count_unknowns(input string when);
        integer bad;
        bad = 0;
        if ($isunknown(sdo)) bad = bad + 1;
        if ($isunknown(done)) bad = bad + 1;
        for (int i = 0; i < 14; i++)
            if ($isunknown(count[i])) bad = bad + 1;
        if (bad != 0)
            $display("FAIL: %0d unknown outputs %s", bad, when);
        reset_unknowns = reset_unknowns + bad;
    endtask

    task automatic pulse_start(input real delay_after_edge);
        @(posedge refclk);
        #(delay_after_edge);
        start = 1'b1;
        #(3 * REF_PERIOD);
        start = 1'b0;
    endtask

    // One measurement: START, wait for DONE, check timing and count
    task automatic measure(input [3:0] select, input real period, input string name);
        integer cycles;
        real expected;
        real window_ns;
        real started;
        cycles = 4 << ((select > 8) ? 8 : select);
        wsel = select;
        divclk_period = period;
        #(7.3);
        fork
            pulse_start(3.1);
        join_none
        started = $realtime;
        fork : wait_done
            @(posedge done);
            #((cycles + 20) * REF_PERIOD);
        join_any
        disable wait_done;
        if (!done || done_rise < started) begin
            fail($sformatf("%s: no DONE", name));
            return;
        end

        window_ns = window_fall - window_rise;
        if (window_ns < cycles * REF_PERIOD - 0.01 || window_ns > cycles * REF_PERIOD + 0.01)
            fail($sformatf("%s: window %0.2f ns, expected %0d cycles", name, window_ns, cycles));
        if (done_rise - window_fall < REF_PERIOD - 0.01 || done_rise - window_fall > REF_PERIOD + 0.01)
            fail($sformatf("%s: DONE %0.2f ns after the window closed", name, done_rise - window_fall));

        // The count's last edge is at most two DIVCLK cycles after the window closes, and the
        // latch takes the settled count
        latch_quiet = done_rise - count_moved;
        if (period > 0.0 && count_moved > window_fall + 2 * period + 0.01)
            fail($sformatf("%s: count moved %0.2f ns after the window closed", name, count_moved - window_fall));
        #(0.001);
        if (count !== dut.count)
            fail($sformatf("%s: latched %0d, count settled at %0d", name, count, dut.count));

        expected = (period > 0.0) ? cycles * REF_PERIOD / period : 0.0;
        if (expected > 16383.0) expected = 16383.0;
        if (period == 0.0) begin
            if (count !== 14'd0) fail($sformatf("%s: dead DIVCLK read %0d", name, count));
        end else if ($itor(count) < expected - 1.0 || $itor(count) > expected + 1.0) begin
            fail($sformatf("%s: count %0d, expected %0.2f", name, count, expected));
        end
        $display("%s: WSEL %0d, window %0.1f ns, count %0d, expected %0.2f", name, select, window_ns, count, expected);
    endtask

    // START raised start_from_close ns after the window closes; DONE must stay high for
    // done_cycles and the next window must open open_cycles after DONE
    task automatic start_after_done(input real start_from_close, input integer done_cycles,
                                    input integer open_cycles, input string name);
        real first_done;
        divclk_period = 16.0 / 5.0;
        wsel = 4'd0;
        pulse_start(3.1);
        #(window_rise + 4 * REF_PERIOD + start_from_close - $realtime);
        start = 1'b1;
        @(posedge done);
        first_done = $realtime;
        @(negedge done);
        if ($realtime - first_done < done_cycles * REF_PERIOD - 0.01 || $realtime - first_done > done_cycles * REF_PERIOD + 0.01)
            fail($sformatf("%s: DONE high for %0.2f ns", name, $realtime - first_done));
        wait (dut.window === 1'b1);
        #(0.001);
        if (window_rise - first_done < open_cycles * REF_PERIOD - 0.01 || window_rise - first_done > open_cycles * REF_PERIOD + 0.01)
            fail($sformatf("%s: window opened %0.2f ns after DONE", name, window_rise - first_done));
        @(posedge done);
        start = 1'b0;
        if ($itor(count) < 80.0 / 3.2 - 1.0 || $itor(count) > 80.0 / 3.2 + 1.0)
            fail($sformatf("%s: count %0d, expected 25.00", name, count));
        $display("%s: count %0d, expected 25.00", name, count);
    endtask

    // Shift-out at SCK = REFCLK/16, sampled on rising SCK as the tester does
    task automatic shift_out(input string name);
        logic [13:0] word;
        logic [13:0] expected;
        expected = count;
        #(1);
        if (sdo !== expected[13]) fail($sformatf("%s: SDO not the MSB at DONE", name));
        #(SCK_PERIOD / 2);
        for (int bit_index = 13; bit_index >= 0; bit_index--) begin
            sck = 1'b1;
            word[bit_index] = sdo;
            #(SCK_PERIOD / 2);
            sck = 1'b0;

            // The next bit must be on SDO within 3 REFCLK cycles of the falling edge
            if (bit_index > 0) begin
                #(3 * REF_PERIOD + 0.5);
                if (sdo !== expected[bit_index - 1])
                    fail($sformatf("%s: bit %0d late on SDO", name, bit_index - 1));
                #(SCK_PERIOD / 2 - 3 * REF_PERIOD - 0.5);
            end
        end
        if (word !== expected)
            fail($sformatf("%s: shifted %b, expected %b", name, word, expected));
        if (count !== expected)
            fail($sformatf("%s: COUNT moved during shift-out", name));
    endtask

    // A hang is a failure: the whole sequence takes about 230 us
    initial begin
        #(400000.0);
        fail("time-out");
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

    initial begin
        // Reset test
        #(5);
        rst_n = 1'b0;
        #(1);
        count_unknowns("during reset");
        #(2 * REF_PERIOD);
        rst_n = 1'b1;
        #(3 * REF_PERIOD);
        count_unknowns("after reset");
        if (done !== 1'b0 || count !== 14'd0 || sdo !== 1'b0)
            fail("outputs not cleared by reset");

        // Two windows at different frequencies
        measure(4'd0, 16.0 / 5.5, "5.5 GHz, WSEL 0");
        shift_out("first shift-out");
        measure(4'd3, 16.0 / 4.7, "4.7 GHz, WSEL 3");
        shift_out("second shift-out");

        // Slowest DIVCLK at every phase against REFCLK: the count must be still at the latch
        begin : slowest
            real quiet;
            quiet = REF_PERIOD;
            for (int phase = 0; phase < PHASES; phase++) begin
                divclk_period = 0.0;
                @(posedge refclk);
                #(phase * SLOWEST_PERIOD / PHASES + 0.1);
                for (int select = 0; select < 2; select++) begin
                    measure(select[3:0], SLOWEST_PERIOD, $sformatf("275 MHz, phase %0d/%0d", phase, PHASES));
                    if (latch_quiet < quiet) quiet = latch_quiet;
                end
            end
            if (quiet < REF_PERIOD - 2 * SLOWEST_PERIOD - 0.01)
                fail($sformatf("275 MHz: count still %0.2f ns before the latch", quiet));
            $display("275 MHz: count still for at least %0.2f ns before the latch", quiet);
        end

        // Dead oscillator after a non-zero count
        measure(4'd0, 0.0, "dead DIVCLK");
        if (done !== 1'b1) fail("dead DIVCLK: DONE missing");

        // START during a window is ignored
        begin : start_in_window
            divclk_period = 16.0 / 6.4;
            wsel = 4'd2;
            fork
                measure(4'd2, 16.0 / 6.4, "6.4 GHz, START during the window");
                begin
                    @(posedge dut.window);
                    #(5 * REF_PERIOD);
                    start = 1'b1;
                    #(3 * REF_PERIOD);
                    start = 1'b0;
                end
            join
        end

        // A START seen on the first cycle after DONE waits one cycle for the clear, and a later one
        // opens its window at once. Both start from a cleared count.
        start_after_done(-5.0, 1, 2, "START on the first cycle after DONE");
        start_after_done(5.0, 2, 2, "START on the second cycle after DONE");

        // Every WSEL, 9 to 15 acting as 8
        for (int select = 0; select < 16; select++)
            measure(select[3:0], 16.0 / (4.4 + 0.17 * select), $sformatf("WSEL %0d", select));

        // Saturation at 14 bits
        measure(4'd8, 1.0, "saturation");
        if (count !== 14'h3fff) fail("count not saturated");

        // Reset in the middle of a window clears everything
        wsel = 4'd4;
        divclk_period = 2.9;
        pulse_start(2.0);
        #(20 * REF_PERIOD);
        rst_n = 1'b0;
        #(1);
        count_unknowns("reset during a window");
        if (done !== 1'b0 || count !== 14'd0 || sdo !== 1'b0 || dut.count !== 14'd0)
            fail("reset during a window left state behind");
        #(REF_PERIOD);
        rst_n = 1'b1;
        #(100 * REF_PERIOD);
        if (done !== 1'b0) fail("DONE after reset without START");
        count_unknowns("after the second reset");

        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
