// habchop calibration and chopper sequencer
//
// A free-running count of clk divides it by 16 into the chopper phase, the two
// sample windows of the demodulator, the bank bit and the comparator strobe.
// After each reset (en or bias_ok low) we hold the detector off and the input
// shorted, release the stage resets one after the other, then run a 6-bit
// successive-approximation search on the trim code, three chopper periods a bit,
// with the half-LSB cell on. done then connects the detector and holds the code.
// The search runs at 60 dB after reset. Once done, a gain select that differs
// from the gain of the last search pulses rst2 and repeats the search at the new
// gain, with the detector off and the input shorted again.

module habchop_ctrl (
    input  logic       clk,
    input  logic       en,
    input  logic       bias_ok,
    input  logic       comp,
    input  logic       g60,
    output logic       chop,
    output logic       sa,
    output logic       sb,
    output logic       bank,
    output logic       strobe,
    output logic       rst1,
    output logic       rst2,
    output logic       short_in,
    output logic       det_on,
    output logic       g20,
    output logic       half,
    output logic [5:0] trim,
    output logic       done
);

    localparam logic [4:0] RELEASE_PERIOD = 5'd2;
    localparam logic [3:0] RST2_DELAY     = 4'd2;
    localparam logic [4:0] SEARCH_PERIOD  = 5'd4;
    localparam logic [4:0] DONE_PERIOD    = 5'd22;
    localparam logic [3:0] STROBE_COUNT   = 4'd10;
    localparam logic [3:0] DECIDE_COUNT   = 4'd12;
    localparam logic [5:0] MID_CODE       = 6'b100000;

    // reset synchroniser, asserted at once, released on clk
    logic arst_n;
    logic [1:0] reset_sync;
    logic run;

    assign arst_n = en & bias_ok;

    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) reset_sync <= 2'b00;
        else         reset_sync <= {reset_sync[0], 1'b1};
    end

    assign run = reset_sync[1];

    // gain select
    logic [1:0] g60_sync;

    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) g60_sync <= 2'b00;
        else         g60_sync <= {g60_sync[0], g60};
    end

    // count, period and bit position
    logic restart;
    logic [3:0] count, count_next;
    logic [4:0] period, period_next;
    logic [1:0] slot;
    logic [2:0] bit_index;
    logic searching, searching_next;

    assign searching = (period >= SEARCH_PERIOD) && (period < DONE_PERIOD);

    assign count_next  = count + 4'd1;
    assign period_next = (count == 4'd15 && period != DONE_PERIOD) ? period + 5'd1 : period;
    assign searching_next = (period_next >= SEARCH_PERIOD) && (period_next < DONE_PERIOD);

    // gain of the last search (set for 40 dB), and a re-search when g60 moves
    // away from it
    logic searched_40;

    // It waits for the end of a chopper period, so the phases never glitch and the
    // sequence from the release on is the same as after reset.
    assign restart = run && done && (g60_sync[1] == searched_40) && (count == 4'd15);

    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n)      searched_40 <= 1'b0;
        else if (restart) searched_40 <= ~g60_sync[1];
    end

    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) begin
            count  <= 4'd0;
            period <= 5'd0;
            slot   <= 2'd0;
        end else if (run) begin
            count  <= count_next;
            period <= restart ? RELEASE_PERIOD : period_next;
            if (restart)
                slot <= 2'd0;
            else if (count == 4'd15 && period >= SEARCH_PERIOD)
                slot <= (slot == 2'd2) ? 2'd0 : slot + 2'd1;
        end
    end

    assign bit_index = 3'd5 - 3'((period - SEARCH_PERIOD) / 5'd3);

    // sequencer registers. Every register clears to zero, so the logic is in its
    // reset state from power-up even where the reset input never had an edge;
    // outputs that rest high are taken inverted.
    logic       released1, released2;
    logic [5:0] trim_q;
    logic [5:0] trim_next;

    assign rst1     = ~released1;
    assign rst2     = ~released2;
    assign short_in = ~done;
    assign det_on   = done;
    assign g20      = done ? g60_sync[1] : ~searched_40;
    assign trim     = trim_q ^ MID_CODE;

    // decide the bit under test, then try the next one
    always_comb begin
        trim_next = trim;
        if (comp)
            trim_next[bit_index] = 1'b0;
        if (bit_index != 3'd0)
            trim_next[bit_index - 3'd1] = 1'b1;
    end

    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) begin
            chop      <= 1'b0;
            sa        <= 1'b0;
            sb        <= 1'b0;
            bank      <= 1'b0;
            strobe    <= 1'b0;
            released1 <= 1'b0;
            released2 <= 1'b0;
            half      <= 1'b0;
            trim_q    <= 6'd0;
            done      <= 1'b0;
        end else if (restart) begin
            // stage 2 back in reset and the code at mid scale; the phases run on
            chop      <= ~count_next[3];
            sa        <= 1'b0;
            sb        <= 1'b0;
            bank      <= bank ^ (count_next == 4'd15);
            strobe    <= 1'b0;
            released2 <= 1'b0;
            half      <= 1'b0;
            trim_q    <= 6'd0;
            done      <= 1'b0;
        end else if (run) begin
            chop   <= ~count_next[3];
            sa     <= (count_next == 4'd5)  || (count_next == 4'd6);
            sb     <= (count_next == 4'd13) || (count_next == 4'd14);
            bank   <= bank ^ (count_next == 4'd15);
            strobe <= searching && (slot == 2'd2) && (count_next == STROBE_COUNT);
            half   <= searching_next;

            if (period_next >= RELEASE_PERIOD)
                released1 <= 1'b1;
            if (period_next > RELEASE_PERIOD ||
                (period_next == RELEASE_PERIOD && count_next >= RST2_DELAY))
                released2 <= 1'b1;

            if (searching && slot == 2'd2 && count == DECIDE_COUNT)
                trim_q <= trim_next ^ MID_CODE;

            if (period_next == DONE_PERIOD)
                done <= 1'b1;
        end
    end

endmodule
