// Activity of the calibration logic for the power figure: one enable, the search, then readout

`timescale 1ns / 1ps

module power_tb;

    localparam realtime CLK_PERIOD = 3125.0;

    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic       bias_ok = 1'b0;
    logic       g60 = 1'b1;
    logic       comp;
    logic       chop, sa, sb, bank, strobe, rst1, rst2, short_in, det_on, g20, half, done, track, trim_end;
    logic [6:0] trim;

    always #(CLK_PERIOD / 2) clk = ~clk;

    habchop_ctrl dut (
        .clk, .en, .bias_ok, .comp, .g60,
        .chop, .sa, .sb, .bank, .strobe, .rst1, .rst2, .short_in, .det_on, .g20, .half, .trim, .done, .track, .trim_end
    );

    channel_model model (.strobe, .trim, .half, .g20, .offset_nv(64'sd23700), .comp);

    // the window holds the search (18 periods) and 26 periods of readout
    initial begin
        #(2.3 * CLK_PERIOD);
        en      = 1'b1;
        bias_ok = 1'b1;
        #(2 * CLK_PERIOD);
        $dumpfile(`VCD_FILE);
        $dumpvars(0, dut);
        #(44 * 16 * CLK_PERIOD);
        $display("done %b, trim %b", done, trim);
        $finish;
    end

endmodule
