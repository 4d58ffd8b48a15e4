// Reset test of the calibration logic through its d_cosim wrapper: prints unknown_outputs = N

`timescale 1ns / 1ps

module reset_tb;

    localparam realtime CLK_PERIOD = 3125.0;
    localparam int      WIDTH      = 21;

    // clk periods from the release to done with g60 low (both searches), and to
    // period 10 of the search after a gain change
    localparam int TO_DONE    = 2 + 16 * 18 + 16 * 16 + 8;
    localparam int TO_RESTART = 16 * 2 + 16 * 8;

    logic        clk = 1'b0;
    logic        en;
    logic        bias_ok;
    logic        comp;
    logic        g60;
    wire  [WIDTH-1:0] dout;
    wire         strobe = dout[4];
    wire         done = dout[18];
    int          unknown_outputs = 0;

    always #(CLK_PERIOD / 2) clk = ~clk;

    habchop_cosim dut (.din({g60, comp, bias_ok, en, clk}), .dout(dout));

    function automatic int unknown_bits();
        int bits = 0;

        for (int index = 0; index < WIDTH; index++)
            if ($isunknown(dout[index]))
                bits++;
        return bits;
    endfunction

    task automatic count_unknown(string moment);
        int bits = unknown_bits();

        unknown_outputs += bits;
        $display("%s: %0d of %0d output bits unknown (%b)", moment, bits, WIDTH, dout);
    endtask

    // every output known at every clk period while the sequence runs
    bit running = 1'b0;
    int samples = 0;
    int unknown_in_run = 0;

    always @(negedge clk) begin
        if (running) begin
            if (unknown_bits() != 0 && unknown_in_run == 0)
                $display("first unknown output after the release at %0t ps: %b", $time, dout);
            unknown_in_run += unknown_bits();
            samples++;
        end
    end

    // the comparator answers each strobe the other way from the last
    always @(posedge strobe)
        comp <= ~comp;

    initial begin
        // power-up: registers in x, the channel's comp and g60 unknown too
        en      = 1'b0;
        bias_ok = 1'b0;
        comp    = 1'bx;
        g60     = 1'bx;
        #(CLK_PERIOD / 4);
        count_unknown("power-up reset, before the first clk edge");

        // release with g60 low: both searches and done, then a gain change
        #(3 * CLK_PERIOD);
        comp    = 1'b0;
        g60     = 1'b0;
        en      = 1'b1;
        bias_ok = 1'b1;
        running = 1'b1;
        #(TO_DONE * CLK_PERIOD);
        $display("done after both searches: %b", dout);
        g60 = 1'b1;
        #(TO_RESTART * CLK_PERIOD);
        running = 1'b0;
        unknown_outputs += unknown_in_run;
        $display("after the release: %0d unknown output bits in %0d clk periods", unknown_in_run, samples);

        // reset in the search after the gain change
        $display("search before the reset: %b", dout);
        en = 1'b0;
        #1;
        count_unknown("en low in the search, 1 ns later");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
