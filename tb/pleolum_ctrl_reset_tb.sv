// =============================================================================
// pleolum_ctrl_reset_tb.sv -- no unknown output after power-down
// =============================================================================

`timescale 1ns / 1ps

module pleolum_ctrl_reset_tb;

    localparam real PERIOD_NS = 1000.0;

    logic        clk  = 1'bx;
    logic        pd   = 1'bx;
    logic        trip = 1'bx;
    logic        rst, pd_a, done;
    logic [11:0] code;

    int unknowns = 0;
    int samples  = 0;

    pleolum_ctrl dut (.clk, .pd, .trip, .rst, .pd_a, .done, .code);

    task automatic sample(input string when);
        int bits;
        bits = $countbits({rst, pd_a, done, code}, 1'bx, 1'bz);
        samples++;
        if (bits != 0) begin
            unknowns += bits;
            $display("UNKNOWN %0t ns %s: rst=%b pd_a=%b done=%b code=%b", $time, when, rst, pd_a, done, code);
        end
    endtask

    initial begin
        // PD with the clock stopped and TRIP unknown
        #5 pd = 1'b1;
        #1 sample("PD asserted, no clock");

        // clock running, TRIP still unknown, PD held
        clk = 1'b0;
        repeat (6) begin
            #(PERIOD_NS / 2) clk = ~clk;
            sample("PD held, clock running");
        end

        // release with TRIP low: every cycle of warm-up and the first counts
        trip = 1'b0;
        pd   = 1'b0;
        repeat (2 * 45) begin
            #(PERIOD_NS / 2) clk = ~clk;
            sample("after release");
        end

        $display("samples = %0d", samples);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
