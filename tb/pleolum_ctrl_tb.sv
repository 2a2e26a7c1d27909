// =============================================================================
// pleolum_ctrl_tb.sv -- self-checking testbench of the controller
// =============================================================================

`timescale 1ns / 1ps

module pleolum_ctrl_tb;

    localparam real PERIOD_NS = 1000.0;

    logic        clk = 1'b0;
    logic        pd  = 1'b1;
    logic        trip = 1'b0;
    logic        rst, pd_a, done;
    logic [11:0] code;

    int failures = 0;
    int checks   = 0;

    pleolum_ctrl dut (.clk, .pd, .trip, .rst, .pd_a, .done, .code);

    always #(PERIOD_NS / 2) clk = ~clk;

    // ------------------------------------------------------------- helpers
    task automatic expect_true(input bit condition, input string what);
        checks++;
        if ($test$plusargs("verbose")) $display("%0t check: %s -> %b", $time, what, condition);
        if (!condition) begin
            failures++;
            $display("FAIL %0t ns: %s (rst=%b pd_a=%b done=%b code=%0d)",
                     $time, what, rst, pd_a, done, code);
        end
    endtask

    task automatic power_down();
        #(PERIOD_NS * 0.3) pd = 1'b1;
        trip = 1'b0;
        repeat (3) @(posedge clk);
        #1;
        expect_true(pd_a && rst && !done && code == 0, "SLEEP outputs");
    endtask

    // Release PD a third of a period after an edge and return at the falling
    // edge of rst, checking the 34 to 35 us from release.
    task automatic wake(output realtime released);
        @(posedge clk);
        #(PERIOD_NS / 3) pd = 1'b0;
        released = $realtime;
        reset_released(released);
    endtask

    task automatic reset_released(input realtime released);
        @(negedge rst);
        expect_true($realtime - released >= 34 * PERIOD_NS && $realtime - released <= 35 * PERIOD_NS,
                    "rst falls 34 to 35 cycles after PD release");
        expect_true(!pd_a && !done, "analog on while converting");
    endtask

    // A PD pulse of the given width, checked at its start and its end
    task automatic pd_pulse(input real width_periods, input string state, output realtime released);
        pd = 1'b1;
        #1;
        expect_true(pd_a && rst && !done && code == 0, {"sleep values at once on a PD pulse in ", state});
        #(width_periods * PERIOD_NS - 1);
        expect_true(pd_a && rst && !done && code == 0, {"sleep values to the end of a PD pulse in ", state});
        pd = 1'b0;
        released = $realtime;
    endtask

    task automatic wait_done(input int limit, output bit seen);
        seen = 1'b0;
        repeat (limit) begin
            @(posedge clk);
            #1;
            if (done) begin
                seen = 1'b1;
                break;
            end
        end
    endtask

    // Trip at a fixed time after rst falls, in periods, and check CODE.
    task automatic convert_at(input real trip_periods, input int expected);
        realtime released;
        wake(released);
        convert_after_reset(trip_periods, expected);
    endtask

    task automatic convert_after_reset(input real trip_periods, input int expected);
        bit seen;
        #(trip_periods * PERIOD_NS) trip = 1'b1;
        wait_done(10, seen);
        expect_true(seen, $sformatf("DONE after a trip at %0.2f periods", trip_periods));
        expect_true(code == expected, $sformatf("CODE %0d for a trip at %0.2f periods", expected, trip_periods));
        expect_true(pd_a && rst, "analog off in DONE");
        repeat (5) @(posedge clk);
        #1;
        expect_true(done && code == expected, "CODE held in DONE");
        power_down();
    endtask

    // ------------------------------------------------------------- cases
    initial begin
        realtime released;
        bit seen;

        repeat (3) @(posedge clk);
        #1;
        expect_true(pd_a && rst && !done && code == 0, "SLEEP after PD");

        // trip at count k gives CODE k
        convert_at(0.5, 0);
        convert_at(1.4, 1);
        convert_at(100.2, 100);
        convert_at(100.9, 100);
        convert_at(2500.5, 2500);

        // TRIP high from release reads as over range
        trip = 1'b1;
        wake(released);
        wait_done(10, seen);
        expect_true(seen && code == 0, "TRIP high from release gives CODE 0");
        power_down();

        // one-cycle pulses in warm-up cycles 30 and 31 are ignored
        @(posedge clk);
        #(PERIOD_NS / 3) pd = 1'b0;
        repeat (2 + 1 + 30) @(posedge clk);
        #(PERIOD_NS * 0.1) trip = 1'b1;
        #(PERIOD_NS * 0.95) trip = 1'b0;
        expect_true(rst, "still in warm-up after the cycle 30 pulse");
        #(PERIOD_NS * 0.05) trip = 1'b1;
        #(PERIOD_NS * 0.95) trip = 1'b0;
        expect_true(!rst, "cycle 31 pulse ends just after rst falls");
        #(50.4 * PERIOD_NS) trip = 1'b1;
        wait_done(10, seen);
        expect_true(seen && code == 50, "warm-up pulses ignored, CODE 50");
        power_down();

        // no trip gives 4095
        wake(released);
        wait_done(4200, seen);
        expect_true(seen && code == 4095, "no trip gives CODE 4095");
        expect_true(pd_a && rst, "analog off after the time-out");
        power_down();

        // PD raised mid-conversion returns to SLEEP
        wake(released);
        repeat (200) @(posedge clk);
        #(PERIOD_NS * 0.3) pd = 1'b1;
        #1;
        expect_true(pd_a && rst && !done && code == 0, "PD mid-conversion returns to SLEEP at once");
        repeat (3) @(posedge clk);
        #1;
        expect_true(pd_a && rst && !done && code == 0, "SLEEP held after PD mid-conversion");

        // and the next conversion is clean
        convert_at(10.5, 10);

        // PD pulse in SLEEP, after pd_sync is released and before warm-up
        @(posedge clk);
        #(PERIOD_NS / 3) pd = 1'b0;
        repeat (2) @(posedge clk);
        #(PERIOD_NS / 3);
        expect_true(pd_a && rst && !done, "in SLEEP before the pulse");
        pd_pulse(0.4, "SLEEP", released);
        reset_released(released);
        convert_after_reset(20.5, 20);

        // PD pulse in WARMUP, between two clock edges
        @(posedge clk);
        #(PERIOD_NS / 3) pd = 1'b0;
        repeat (12) @(posedge clk);
        #(PERIOD_NS / 3);
        expect_true(!pd_a && rst && !done, "in WARMUP before the pulse");
        pd_pulse(0.4, "WARMUP", released);
        reset_released(released);
        convert_after_reset(30.5, 30);

        // PD pulse in CONVERT, across two clock edges
        wake(released);
        repeat (100) @(posedge clk);
        #(PERIOD_NS / 3);
        expect_true(!pd_a && !rst && !done, "in CONVERT before the pulse");
        pd_pulse(1.5, "CONVERT", released);
        reset_released(released);
        convert_after_reset(40.5, 40);

        // PD pulse in FINISH, with CODE 60 latched
        wake(released);
        #(60.5 * PERIOD_NS) trip = 1'b1;
        wait_done(10, seen);
        expect_true(seen && code == 60, "in FINISH with CODE 60 before the pulse");
        repeat (3) @(posedge clk);
        trip = 1'b0;
        #(PERIOD_NS / 3);
        pd_pulse(0.4, "FINISH", released);
        reset_released(released);
        convert_after_reset(70.5, 70);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(20000 * PERIOD_NS);
        $display("FAIL: bench time-out (rst=%b pd_a=%b done=%b code=%0d pd=%b trip=%b)", rst, pd_a, done, code, pd, trip);
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
