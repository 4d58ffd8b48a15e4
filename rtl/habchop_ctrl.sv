// habchop calibration and chopper sequencer
//
// A free-running count of clk divides it by 16 into the chopper phase, the two
// sample windows of the demodulator, the bank bit and the comparator strobe.
// Each window ends with its half period, at the clk edge at which the chopper
// phase flips, and the chopper's own delay keeps the edge out of the window.
// After each reset (en or bias_ok low) we hold the detector off and the input
// shorted, release the stage resets one after the other, let the demodulator
// track fully for two periods, then run a 7-bit successive-approximation search
// on the trim code, two chopper periods a bit, with the half-LSB cell on.
// A search that ends with g60 away from its own gain starts again at the new
// gain instead of raising done, so with g60 low at enable the 60 dB search is
// followed at once by the 40 dB one and done rises once. done falls at the clk
// edge at which the logic sees a change of g60, and a new search follows at the
// next count 15, so done is never high at a gain other than that of its code.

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
    output logic [6:0] trim,
    output logic       done,
    output logic       track,
    output logic       trim_end
);

    localparam logic [4:0] RELEASE_PERIOD = 5'd2;
    localparam logic [3:0] RST2_DELAY     = 4'd2;
    localparam logic [4:0] SEARCH_PERIOD  = 5'd4;
    localparam logic [4:0] LAST_PERIOD    = 5'd17;
    localparam logic [4:0] DONE_PERIOD    = 5'd18;
    localparam logic [3:0] SA_FIRST       = 4'd2;
    localparam logic [3:0] SA_LAST        = 4'd7;
    localparam logic [3:0] SB_FIRST       = 4'd10;
    localparam logic [3:0] SB_LAST        = 4'd15;
    localparam logic [3:0] BANK_COUNT     = 4'd1;
    localparam logic [3:0] STROBE_COUNT   = 4'd9;
    localparam logic [3:0] DECIDE_COUNT   = 4'd11;
    localparam logic [6:0] MID_CODE       = 7'b1000000;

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
    logic       restart;
    logic       search_40;
    logic [3:0] count, count_next;
    logic [4:0] period, period_next;
    logic [2:0] bit_index;
    logic       searching, searching_next;
    logic       deciding;

    // A restart waits for the end of a chopper period, so the phases never
    // glitch. At the end of a search it is decided in the same clk period that
    // would otherwise raise done. Once done has fallen for a gain change the
    // search is repeated even if g60 has returned, because the detector has
    // been off meanwhile.
    logic gain_changed;

    assign gain_changed = period == DONE_PERIOD && !done;
    assign restart = run && count == 4'd15 &&
                     ((period == LAST_PERIOD && g60_sync[1] == search_40) || gain_changed);

    assign count_next  = count + 4'd1;
    assign period_next = restart                                 ? RELEASE_PERIOD :
                         (count == 4'd15 && period != DONE_PERIOD) ? period + 5'd1  : period;

    assign searching      = (period >= SEARCH_PERIOD) && (period <= LAST_PERIOD);
    assign searching_next = (period_next >= SEARCH_PERIOD) && (period_next <= LAST_PERIOD);
    assign bit_index      = 3'd6 - 3'((period - SEARCH_PERIOD) >> 1);

    // the bit is decided in the second period of its pair
    assign deciding = searching && period[0] && count == DECIDE_COUNT;

    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) begin
            count     <= 4'd0;
            period    <= 5'd0;
            search_40 <= 1'b0;
        end else if (run) begin
            count  <= count_next;
            period <= period_next;
            if (restart)
                search_40 <= ~g60_sync[1];
        end
    end

    // sequencer registers. Every register clears to zero, so the logic is in its
    // reset state from power-up even where the reset input never had an edge;
    // outputs that rest high are taken inverted.
    logic       sa_off, sb_off;
    logic       released1, released2;
    logic       settled;
    logic       end_seen;
    logic [6:0] trim_q;
    logic [6:0] trim_next;
    logic       done_next;

    assign sa       = ~sa_off;
    assign sb       = ~sb_off;
    assign rst1     = ~released1;
    assign rst2     = ~released2;
    assign track    = ~settled;
    assign short_in = ~done;
    assign det_on   = done;
    assign g20      = ~search_40;
    assign trim     = trim_q ^ MID_CODE;

    // done holds only while the g60 that the next clk edge brings in is the
    // searched gain, so it falls at the edge at which the change is seen
    assign done_next = period_next == DONE_PERIOD && g60_sync[0] != search_40 && !gain_changed;

    // Chopper phase, flipping entering counts 0 and 8, at the edge at which sb
    // or sa closes. phasegen delays the chopper phases by far more than the
    // skew of the logic's outputs, so every window is closed before the
    // chopper moves.
    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n)
            chop <= 1'b0;
        else if (run)
            chop <= ~count_next[3];
    end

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
            sa_off    <= 1'b0;
            sb_off    <= 1'b0;
            bank      <= 1'b0;
            strobe    <= 1'b0;
            released1 <= 1'b0;
            released2 <= 1'b0;
            settled   <= 1'b0;
            half      <= 1'b0;
            trim_q    <= 7'd0;
            end_seen  <= 1'b0;
            done      <= 1'b0;
            trim_end  <= 1'b0;
        end else if (run) begin
            // phases, which run on through a restart
            sa_off <= !(count_next >= SA_FIRST && count_next <= SA_LAST);
            // sb runs to the last count, which makes its upper bound constant
            /* verilator lint_off CMPCONST */
            sb_off <= !(count_next >= SB_FIRST && count_next <= SB_LAST);
            /* verilator lint_on CMPCONST */
            bank   <= bank ^ (count_next == BANK_COUNT);
            strobe <= searching && period[0] && count_next == STROBE_COUNT;

            // stage releases and full tracking, from period 2 after a reset or a restart
            released1 <= period_next >= RELEASE_PERIOD;
            released2 <= period_next > RELEASE_PERIOD ||
                         (period_next == RELEASE_PERIOD && count_next >= RST2_DELAY);
            settled   <= period_next >= SEARCH_PERIOD;
            half      <= searching_next;

            // search
            if (restart)
                trim_q <= 7'd0;
            else if (deciding)
                trim_q <= trim_next ^ MID_CODE;

            // All seven decisions the same way leave the code at a range end. A
            // restart throws the code away, and its flag with it.
            if (restart)
                end_seen <= 1'b0;
            else if (deciding && bit_index == 3'd0 && (trim_next == 7'd0 || trim_next == 7'h7f))
                end_seen <= 1'b1;

            done <= done_next;
            if (done_next && end_seen)
                trim_end <= 1'b1;
        end
    end

endmodule
