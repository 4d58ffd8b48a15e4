// Behavioural channel around the calibration logic, in integer nanovolts

package channel;

    // trim step at the output (3.0 uV at the input at 60 dB)
    localparam longint STEP_NV = 64'd3000000;

    // The trim current acts in the buffer, after both stages, so its step is
    // fixed at the output and its input-referred size scales with 1/gain
    // (3.0 uV at 60 dB, 30 uV at 40 dB).
    function automatic longint output_nv(longint offset_nv, int code, bit half, bit at_60);
        longint gain = at_60 ? 64'd1000 : 64'd100;
        return gain * offset_nv + ((2 * longint'(code) - 127 - longint'(half)) * STEP_NV) / 2;
    endfunction

endpackage

module channel_model (
    input  logic       strobe,
    input  logic [6:0] trim,
    input  logic       half,
    input  logic       g20,
    input  longint     offset_nv,
    output logic       comp
);

    // StrongARM with its set-reset latch: decides on strobe, holds until the next
    initial comp = 1'b0;

    always @(posedge strobe)
        comp <= channel::output_nv(offset_nv, int'(trim), half, g20) > 0;

endmodule
