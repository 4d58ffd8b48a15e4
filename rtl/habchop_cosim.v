// d_cosim wrapper: one input and one output vector, because vlnggen reorders ports

module habchop_cosim (
    input  wire [4:0]  din,
    output wire [20:0] dout
);

    wire       chop, sa, sb, bank, strobe, rst1, rst2, short_in, det_on, g20, half, done, track, trim_end;
    wire [6:0] trim;

    habchop_ctrl ctrl (
        .clk      (din[0]),
        .en       (din[1]),
        .bias_ok  (din[2]),
        .comp     (din[3]),
        .g60      (din[4]),
        .chop     (chop),
        .sa       (sa),
        .sb       (sb),
        .bank     (bank),
        .strobe   (strobe),
        .rst1     (rst1),
        .rst2     (rst2),
        .short_in (short_in),
        .det_on   (det_on),
        .g20      (g20),
        .half     (half),
        .trim     (trim),
        .done     (done),
        .track    (track),
        .trim_end (trim_end)
    );

    assign dout = {trim_end, track, done, trim, half, g20, det_on, short_in, rst2, rst1, strobe, bank, sb, sa, chop};

endmodule
