// Marginal-step retest of the test-mode counter around a behavioural DIVCLK

`timescale 1ns / 1fs

module retest_tb;

    localparam real    REF_PERIOD = 20.0;
    localparam integer START_HIGH_CYCLES = 3;

    logic        refclk = 1'b0;
    logic        rst_n = 1'b0;
    logic        test_en = 1'b0;
    logic        start = 1'b0;
    logic [3:0]  wsel = 4'd0;
    logic        sck = 1'b0;
    logic        divclk = 1'b0;
    wire         sdo;
    wire         done;
    wire  [13:0] count;

    counter dut (
        .REFCLK(refclk), .RST_N(rst_n), .START(start), .WSEL(wsel),
        .SCK(sck), .DIVCLK(divclk), .SDO(sdo), .DONE(done), .COUNT(count)
    );

    always #(REF_PERIOD / 2) refclk = ~refclk;

    // Settings from plusargs and the waits file
    real    low_hz;
    real    high_hz;
    real    phase = 0.0;
    real    jitter_ps = 0.0;
    integer seed = 1;
    integer select;
    integer done_cycles;
    integer cycle_limit = 80000;
    string  waits_path;
    integer readings;
    integer waits [];

    task automatic read_settings();
        integer file;
        integer found;
        integer extra;
        integer wait_cycles;
        if (!$value$plusargs("low_hz=%f", low_hz) || !$value$plusargs("high_hz=%f", high_hz))
            $fatal(1, "retest_tb: +low_hz and +high_hz are required");
        if (!(low_hz > 0.0) || !(high_hz > 0.0))
            $fatal(1, "retest_tb: frequencies must be positive");
        if (!$value$plusargs("wsel=%d", select) || select < 0 || select > 15)
            $fatal(1, "retest_tb: +wsel from 0 to 15 is required");
        wsel = 4'(select);
        done_cycles = (4 << ((select > 8) ? 8 : select)) + 16;
        void'($value$plusargs("phase=%f", phase));
        void'($value$plusargs("jitter_ps=%f", jitter_ps));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("cycle_limit=%d", cycle_limit));
        if (phase < 0.0 || phase >= 1.0)
            $fatal(1, "retest_tb: +phase must be from 0 to below 1");
        if (jitter_ps < 0.0)
            $fatal(1, "retest_tb: +jitter_ps must not be negative");

        if (!$value$plusargs("readings=%d", readings) || readings < 1)
            $fatal(1, "retest_tb: +readings of at least 1 is required");
        waits = new[readings];
        if (!$value$plusargs("waits=%s", waits_path))
            $fatal(1, "retest_tb: +waits is required");
        file = $fopen(waits_path, "r");
        if (file == 0)
            $fatal(1, "retest_tb: cannot open %s", waits_path);
        for (int index = 0; index < readings; index++) begin
            found = $fscanf(file, "%d", wait_cycles);
            if (found != 1)
                $fatal(1, "retest_tb: %s holds fewer than %0d waits", waits_path, readings);
            if (wait_cycles < 0)
                $fatal(1, "retest_tb: negative wait in %s", waits_path);
            waits[index] = wait_cycles;
        end
        if ($fscanf(file, "%d", extra) == 1)
            $fatal(1, "retest_tb: %s holds more than %0d waits", waits_path, readings);
        $fclose(file);
    endtask

    // Behavioural oscillator after the divide-by-16, started by TEST_EN
    // Edge times are kept in real arithmetic and each delay is taken from the current time, so the
    // 1 fs rounding of one delay does not add up over a window.
    real tank_hz = 0.0;

    initial begin
        real edge_time;
        real period;
        @(posedge test_en);
        period = 16.0e9 / tank_hz;
        edge_time = $realtime + phase * period;
        forever begin
            #(edge_time - $realtime) divclk = 1'b1;
            period = 16.0e9 / tank_hz;
            if (jitter_ps > 0.0)
                period = period + jitter_ps * 1.0e-3 * $dist_normal(seed, 0, 1000000) / 1.0e6;
            #(edge_time + period / 2 - $realtime) divclk = 1'b0;
            edge_time = edge_time + period;
        end
    end

    // Time-out in REFCLK cycles
    integer cycles = 0;

    always @(posedge refclk) begin
        cycles = cycles + 1;
        if (cycles > cycle_limit)
            $fatal(1, "retest_tb: time-out after %0d REFCLK cycles", cycle_limit);
    end

    // One reading: wait, START for three cycles, COUNT once DONE is high
    task automatic reading(input string code, input integer index);
        integer waited;
        integer start_cycle;
        repeat (waits[index]) @(posedge refclk);
        @(negedge refclk);
        start = 1'b1;
        start_cycle = cycles;
        repeat (START_HIGH_CYCLES) @(negedge refclk);
        start = 1'b0;

        // The previous DONE clears on the edge that opens the window, half a cycle before START drops
        if (done !== 1'b0)
            $fatal(1, "retest_tb: DONE still high after START");
        waited = START_HIGH_CYCLES;
        while (done !== 1'b1) begin
            @(posedge refclk);
            #(1);
            waited = waited + 1;
            if (waited > done_cycles)
                $fatal(1, "retest_tb: no DONE within %0d REFCLK cycles of START", done_cycles);
        end
        $display("reading code=%s index=%0d wait=%0d start=%0d count=%0d", code, index, waits[index], start_cycle, count);
    endtask

    task automatic retest_code(input string code, input real freq);
        tank_hz = freq;
        #(100);
        for (int index = 0; index < readings; index++)
            reading(code, index);
    endtask

    initial begin
        read_settings();
        tank_hz = low_hz;

        // Power-up, test mode, reset release on a falling REFCLK edge
        repeat (5) @(posedge refclk);
        #(1);
        test_en = 1'b1;
        repeat (2) @(posedge refclk);
        @(negedge refclk);
        rst_n = 1'b1;
        #(1);
        if (done !== 1'b0 || count !== 14'd0)
            $fatal(1, "retest_tb: DONE %b and COUNT %0d after reset", done, count);
        #(1000);

        retest_code("low", low_hz);
        retest_code("high", high_hz);

        $display("cycles=%0d", cycles);
        $finish(0);
    end

endmodule
