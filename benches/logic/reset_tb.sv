// Reset test of the calibration logic through its d_cosim wrapper: prints unknown_outputs = N

`timescale 1ns / 1ps

module reset_tb;

    localparam realtime CLK_PERIOD = 3125.0;

    logic        clk = 1'b0;
    logic        en;
    logic        bias_ok;
    logic        comp;
    logic        g60;
    wire  [20:0] dout;
    int          unknown_outputs = 0;

    always #(CLK_PERIOD / 2) clk = ~clk;

    habchop_cosim dut (.din({g60, comp, bias_ok, en, clk}), .dout(dout));

    task automatic count_unknown(string moment);
        int bits = 0;

        for (int index = 0; index < 21; index++)
            if ($isunknown(dout[index]))
                bits++;
        unknown_outputs += bits;
        $display("%s: %0d of 21 output bits unknown (%b)", moment, bits, dout);
    endtask

    initial begin
        // power-up: registers in x, the channel's comp and g60 unknown too
        en      = 1'b0;
        bias_ok = 1'b0;
        comp    = 1'bx;
        g60     = 1'bx;
        #(CLK_PERIOD / 4);
        count_unknown("power-up reset, before the first clk edge");

        // release, then search until period 10
        #(3 * CLK_PERIOD);
        comp    = 1'b0;
        g60     = 1'b1;
        en      = 1'b1;
        bias_ok = 1'b1;
        #((2 + 16 * 10) * CLK_PERIOD);
        $display("search before the reset: %b", dout);
        en = 1'b0;
        #1;
        count_unknown("en low in the search, 1 ns later");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
