// Self-checking testbench of habchop_ctrl around the behavioural channel

`timescale 1ns / 1ps

module logic_tb;

    localparam realtime CLK_PERIOD   = 3125.0;
    localparam realtime DONE_LIMIT   = 2.0e6;
    localparam longint  STEP_NV      = channel::STEP_NV;
    localparam longint  LSB_60_NV    = STEP_NV / 1000;
    localparam int      SEARCH_FIRST = 4;
    localparam int      SEARCH_LAST  = 17;
    localparam int      DONE_PERIOD  = 18;
    localparam int      BITS         = 7;
    localparam int      MID_CODE     = 64;
    localparam int      TOP_CODE     = 127;
    localparam int      MAX_LINES    = 60;

    // clk periods from the release to done, for one search and for two
    localparam int ONE_SEARCH  = 2 + 16 * DONE_PERIOD;
    localparam int TWO_SEARCHES = ONE_SEARCH + 16 * (DONE_PERIOD - 2);

    // keys of the checks, one failure each per scenario
    localparam int KEY_CHOP = 0, KEY_SA = 1, KEY_SB = 2, KEY_BANK = 3, KEY_STROBE = 4,
                   KEY_RST1 = 5, KEY_RST2 = 6, KEY_SHORT_IN = 7, KEY_DET_ON = 8, KEY_G20 = 9,
                   KEY_HALF = 10, KEY_TRIM = 11, KEY_DONE = 12, KEY_CODE = 13,
                   KEY_RESIDUAL = 14, KEY_ASYNC = 15, KEY_SEARCHES = 16, KEY_TRACK = 17,
                   KEY_TRIM_END = 18, KEY_OVERLAP = 19, KEY_DONE_RISES = 20, KEY_DONE_TIME = 21,
                   KEY_RANGE_END = 22, KEY_CHOP_EDGE = 23, KEY_DONE_GAIN = 24;

    // device and channel
    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic       bias_ok = 1'b0;
    logic       g60 = 1'b1;
    logic       comp;
    longint     offset_60_nv = 0;
    longint     offset_40_nv = 0;
    longint     offset_nv;
    logic       chop, sa, sb, bank, strobe, rst1, rst2, short_in, det_on, g20, half, done, track, trim_end;
    logic [6:0] trim;

    always #(CLK_PERIOD / 2) clk = ~clk;

    // the input-referred offset can differ between the gains (stage 2's share)
    assign offset_nv = g20 ? offset_60_nv : offset_40_nv;

    habchop_ctrl dut (
        .clk, .en, .bias_ok, .comp, .g60,
        .chop, .sa, .sb, .bank, .strobe, .rst1, .rst2, .short_in, .det_on, .g20, .half, .trim, .done,
        .track, .trim_end
    );

    channel_model model (.strobe, .trim, .half, .g20, .offset_nv, .comp);

    // failure log
    int    failures = 0;
    int    lines = 0;
    string scenario = "start";
    bit [31:0] failed_keys = '0;

    task automatic fail(int key, string message);
        if (!failed_keys[key]) begin
            failed_keys[key] = 1'b1;
            failures++;
            if (lines < MAX_LINES)
                $display("FAIL %s: %s", scenario, message);
            lines++;
        end
    endtask

    // largest code that leaves out at or below ref with the half cell on
    function automatic int reference_code(longint offset, bit at_60);
        int found = 0;

        for (int code = 0; code <= TOP_CODE; code++)
            if (channel::output_nv(offset, code, 1'b1, at_60) <= 0)
                found = code;
        return found;
    endfunction

    function automatic longint search_offset(bit at_60);
        return at_60 ? offset_60_nv : offset_40_nv;
    endfunction

    // expected sequence, from the release and from each restart
    logic     arst_n;
    bit       running = 1'b0;
    int       sync_edges = 0;
    int       edges_since_release = 0;
    int       edges_in_sequence = 0;
    int       first_period = 0;
    bit       search_60 = 1'b1;
    bit       gain_left = 1'b0;
    bit [1:0] g60_seen = 2'b00;
    int       code_expected = MID_CODE;
    bit       code_checked = 1'b0;
    bit       end_reached = 1'b0;
    bit       trim_end_expected = 1'b0;
    int       searches = 0;
    int       searches_total = 0;
    int       done_rises = 0;
    realtime  enable_time = 0;
    realtime  first_done_time = 0;

    assign arst_n = en & bias_ok;

    function automatic int period_now();
        return first_period + edges_in_sequence / 16;
    endfunction

    // a restart throws the code away, and with it any range end it reached
    task automatic start_search(bit at_60);
        search_60    = at_60;
        gain_left    = 1'b0;
        code_checked = 1'b0;
        end_reached  = 1'b0;
    endtask

    always @(negedge arst_n) begin
        running           = 1'b0;
        sync_edges        = 0;
        g60_seen          = 2'b00;
        end_reached       = 1'b0;
        trim_end_expected = 1'b0;
    end

    always @(posedge arst_n)
        enable_time = $realtime;

    always @(posedge clk) begin
        if (arst_n) begin
            if (!running) begin
                sync_edges++;
                if (sync_edges == 2) begin
                    running             = 1'b1;
                    edges_since_release = 0;
                    edges_in_sequence   = 0;
                    first_period        = 0;
                    start_search(1'b1);
                end
            end else begin
                // at the end of a search a gain away from the search's, and once done
                // any gain change seen, restarts from period 2 at the end of the chopper period
                if (((period_now() == SEARCH_LAST && g60_seen[1] != search_60) ||
                     (period_now() >= DONE_PERIOD && gain_left)) && edges_since_release % 16 == 15) begin
                    edges_in_sequence = 0;
                    first_period      = 2;
                    start_search(g60_seen[1]);
                end else begin
                    edges_in_sequence++;
                end
                edges_since_release++;
            end
            g60_seen = {g60_seen[0], g60};

            // done falls at the edge that brings in the new gain, and stays low
            if (running && period_now() >= DONE_PERIOD && g60_seen[1] != search_60)
                gain_left = 1'b1;
        end
    end

    always @(posedge done) begin
        if (done_rises == 0)
            first_done_time = $realtime;
        done_rises++;
    end

    // bits decided by this count: bit k in period 5 + 2k, the code moving at count 12
    function automatic int decisions(int period, int count);
        int made = 0;

        for (int bit_number = 0; bit_number < BITS; bit_number++)
            if (SEARCH_FIRST + 1 + 2 * bit_number < period ||
                (SEARCH_FIRST + 1 + 2 * bit_number == period && count >= 12))
                made++;
        return made;
    endfunction

    function automatic string place();
        if (!running || edges_since_release == 0)
            return "in reset";
        return $sformatf("period %0d count %0d of the %0s search", period_now(), edges_since_release % 16,
                         search_60 ? "60 dB" : "40 dB");
    endfunction

    task automatic expect_value(int key, string name, int actual, int expected);
        if (actual != expected)
            fail(key, $sformatf("%s is %0d, expected %0d, %s", name, actual, expected, place()));
    endtask

    // outputs at their reset values, named where they are not
    function automatic string off_reset();
        string names = "";

        if (chop)               names = {names, " chop"};
        if (!sa)                names = {names, " sa"};
        if (!sb)                names = {names, " sb"};
        if (bank)               names = {names, " bank"};
        if (strobe)             names = {names, " strobe"};
        if (!rst1)              names = {names, " rst1"};
        if (!rst2)              names = {names, " rst2"};
        if (!short_in)          names = {names, " short_in"};
        if (det_on)             names = {names, " det_on"};
        if (!g20)               names = {names, " g20"};
        if (half)               names = {names, " half"};
        if (trim != MID_CODE)   names = {names, " trim"};
        if (done)               names = {names, " done"};
        if (!track)             names = {names, " track"};
        if (trim_end)           names = {names, " trim_end"};
        return names;
    endfunction

    task automatic check_outputs();
        int  count, period, made, low_bits, trial;
        bit  is_done, is_searching;

        if (!running || edges_since_release == 0) begin
            string names = off_reset();
            if (names != "")
                fail(KEY_ASYNC, $sformatf("not at reset:%s, %s", names, place()));
            return;
        end

        count        = edges_since_release % 16;
        period       = period_now();
        is_done      = period >= DONE_PERIOD && !gain_left;
        is_searching = period >= SEARCH_FIRST && period <= SEARCH_LAST;

        // Phases run on from the release, through restarts. chop first rises as
        // the count enters 1, at the first edge after the release.
        expect_value(KEY_CHOP, "chop", chop, count <= 7);
        expect_value(KEY_SA,   "sa",   sa,   count >= 2 && count <= 7);
        expect_value(KEY_SB,   "sb",   sb,   count >= 10 && count <= 15);
        expect_value(KEY_BANK, "bank", bank, ((edges_since_release + 15) / 16) % 2);
        if (strobe && (sa || sb || count <= 1))
            fail(KEY_OVERLAP, $sformatf("strobe in a sample window or next to a bank swap, %s", place()));

        expect_value(KEY_STROBE, "strobe", strobe, is_searching && period % 2 == 1 && count == 9);
        expect_value(KEY_RST1, "rst1", rst1, edges_since_release < 32);
        expect_value(KEY_RST2, "rst2", rst2, first_period == 0 ? edges_since_release < 34 : edges_in_sequence < 2);
        expect_value(KEY_TRACK, "track", track, period < SEARCH_FIRST);
        expect_value(KEY_HALF, "half", half, is_searching);
        expect_value(KEY_DONE, "done", done, is_done);
        expect_value(KEY_SHORT_IN, "short_in", short_in, !is_done);
        expect_value(KEY_DET_ON, "det_on", det_on, is_done);
        expect_value(KEY_G20, "g20", g20, search_60);
        if (done && g20 != g60_seen[1])
            fail(KEY_DONE_GAIN, $sformatf("done high at g20 = %b after the logic saw g60 = %b, %s",
                                          g20, g60_seen[1], place()));

        // The code is taken when the first bit is decided, so the offset may
        // change up to the first strobe of a search.
        made = decisions(period, count);
        if (made == 0)
            code_expected = reference_code(search_offset(search_60), search_60);

        // trial code: the bits decided so far, then the bit under test
        low_bits = BITS - made;
        trial    = (code_expected >> low_bits) << low_bits;
        if (made < BITS)
            trial |= 1 << (BITS - 1 - made);
        expect_value(KEY_TRIM, "trim", trim, trial);

        if (made == BITS && !code_checked) begin
            longint offset       = search_offset(search_60);
            longint residual     = channel::output_nv(offset, trim, 1'b0, search_60);
            bit     beyond_range = channel::output_nv(offset < 0 ? -offset : offset, 0, 1'b0, search_60) > 0;

            code_checked = 1'b1;
            searches++;
            searches_total++;
            expect_value(KEY_CODE, $sformatf("code for %0d nV at %0s", offset, search_60 ? "60 dB" : "40 dB"),
                         trim, code_expected);

            // residual at the gain of the search with half off, inside +-63.5 LSB of offset
            if (!beyond_range && 2 * (residual < 0 ? -residual : residual) > STEP_NV)
                fail(KEY_RESIDUAL, $sformatf("residual %0.3f LSB after the search, %s",
                                             real'(residual) / real'(STEP_NV), place()));

            // every decision the same way: all bits kept or all cleared
            if (code_expected == 0 || code_expected == TOP_CODE)
                end_reached = 1'b1;
        end

        // trim_end rises with done after any search at a range end, and holds until reset
        if (is_done && end_reached)
            trim_end_expected = 1'b1;
        expect_value(KEY_TRIM_END, "trim_end", trim_end, trim_end_expected);
    endtask

    always @(negedge clk)
        check_outputs();

    // edges of the outputs that a chopper edge must line up with
    realtime clk_rise_time = -1.0;
    realtime sa_close_time = -1.0, sb_close_time = -1.0;
    realtime sa_open_time = -1.0, sb_open_time = -1.0;
    realtime bank_time = -1.0;

    always @(posedge clk) clk_rise_time = $realtime;
    always @(negedge sa)  sa_close_time = $realtime;
    always @(negedge sb)  sb_close_time = $realtime;
    always @(posedge sa)  sa_open_time = $realtime;
    always @(posedge sb)  sb_open_time = $realtime;
    // Both edges are named because a bare always @(bank) is built as
    // combinational logic here and never runs at a swap.
    always @(posedge bank or negedge bank) bank_time = $realtime;

    // Every chopper edge comes at a rising clk edge that closes the window of
    // the half period just ended (sb as chop rises, sa as it falls), and opens
    // no window and swaps no bank. The records are read 1 ns later, when every
    // output of that edge has moved. The first rise, at the edge after the
    // release, does come with the first bank swap, which is allowed because
    // both stages are still held in reset and the demodulator tracks fully.
    always @(chop) begin
        automatic realtime edge_time = $realtime;
        automatic logic    rising = chop;

        #1;
        if (running) begin
            if (clk_rise_time != edge_time)
                fail(KEY_CHOP_EDGE, $sformatf("chop moved %0.1f ns after a rising clk edge, %s",
                                              edge_time - clk_rise_time, place()));
            if (rising && sb_close_time != edge_time)
                fail(KEY_CHOP_EDGE, $sformatf("chop rose without sb closing at the same edge, %s", place()));
            if (!rising && sa_close_time != edge_time)
                fail(KEY_CHOP_EDGE, $sformatf("chop fell without sa closing at the same edge, %s", place()));
            if (sa || sb || sa_open_time == edge_time || sb_open_time == edge_time)
                fail(KEY_CHOP_EDGE, $sformatf("a window open at a chop edge, sa = %b, sb = %b, %s", sa, sb,
                                              place()));
            if (bank_time == edge_time && edges_since_release > 1)
                fail(KEY_CHOP_EDGE, $sformatf("bank swapped at a chop edge, %s", place()));
        end
    end

    always @(bank) begin
        #1;
        if (running && (sa || sb || strobe))
            fail(KEY_OVERLAP, $sformatf("bank swapped with sa = %b, sb = %b, strobe = %b, %s", sa, sb, strobe,
                                        place()));
    end

    // Scenario steps start 10 ns after a falling clk edge, so the checks at that
    // edge see the outputs before any input moves.
    task automatic wait_edges(int edges);
        repeat (edges) @(negedge clk);
        #10;
    endtask

    task automatic begin_scenario(string name);
        scenario    = name;
        failed_keys = '0;
        searches    = 0;
        done_rises  = 0;
    endtask

    // searches finished and rises of done since the last enable
    task automatic end_scenario(int searches_expected, int rises_expected);
        if (searches != searches_expected)
            fail(KEY_SEARCHES, $sformatf("%0d searches finished, expected %0d", searches, searches_expected));
        if (done_rises != rises_expected)
            fail(KEY_DONE_RISES, $sformatf("done rose %0d times, expected %0d", done_rises, rises_expected));
    endtask

    task automatic check_done_time();
        if (done_rises == 0 || first_done_time - enable_time > DONE_LIMIT)
            fail(KEY_DONE_TIME, $sformatf("done first rose %0.1f us after enable",
                                          (first_done_time - enable_time) / 1000.0));
    endtask

    task automatic power_up(string name, longint offset_60, longint offset_40, bit gain_60);
        wait_edges(1);
        en      = 1'b0;
        bias_ok = 1'b0;
        #1;
        begin_scenario(name);
        offset_60_nv = offset_60;
        offset_40_nv = offset_40;
        g60          = gain_60;
        wait_edges(2);
        #300;
        en      = 1'b1;
        bias_ok = 1'b1;
    endtask

    // en, bias_ok or both fall; every output must follow at once, before any clk edge
    task automatic drop(int which);
        if (which != 1) en = 1'b0;
        if (which != 0) bias_ok = 1'b0;
        #1;
        begin
            string names = off_reset();
            if (names != "")
                fail(KEY_ASYNC, $sformatf("not at reset 1 ns after the fall:%s", names));
        end
    endtask

    // trim_end after done, where a case names it (0 or 1)
    task automatic check_trim_end(int trim_end_wanted);
        if (trim_end_wanted >= 0 && trim_end !== 1'(trim_end_wanted))
            fail(KEY_RANGE_END, $sformatf("trim_end is %b after done with code %0d, expected %0d",
                                          trim_end, trim, trim_end_wanted));
    endtask

    // one enable: the search at 60 dB, then at 40 dB when g60 is low; done rises once
    task automatic search_at(string name, longint offset_60, longint offset_40, bit gain_60,
                             int trim_end_wanted = -1);
        power_up(name, offset_60, offset_40, gain_60);
        wait_edges((gain_60 ? ONE_SEARCH : TWO_SEARCHES) + 4);
        end_scenario(gain_60 ? 1 : 2, 1);
        check_done_time();
        check_trim_end(trim_end_wanted);
    endtask

    task automatic search(string name, longint offset, bit gain_60, int trim_end_wanted = -1);
        search_at(name, offset, offset, gain_60, trim_end_wanted);
    endtask

    int boundaries[] = '{-63, -62, -48, -17, -1, 0, 1, 2, 29, 55, 62, 63};
    int saturated[]  = '{64, 65, 80, 800};

    // from a falling clk edge, at least 100 ns clear of the rising one
    realtime drop_delays[] = '{50.0, 700.0, 1400.0, 1700.0, 2400.0, 3000.0};

    initial begin
        // codes on both sides of a boundary, and on it (out equal to ref keeps the bit)
        foreach (boundaries[index]) begin
            automatic longint edge_nv = boundaries[index] * LSB_60_NV;
            search($sformatf("offset %0d LSB - 0.5", boundaries[index]), edge_nv - LSB_60_NV / 2, 1'b1);
            search($sformatf("offset %0d LSB + 0.5", boundaries[index]), edge_nv + LSB_60_NV / 2, 1'b1);
            search($sformatf("offset %0d LSB", boundaries[index]), edge_nv, 1'b1);
            search($sformatf("offset %0d LSB + 0.01", boundaries[index]), edge_nv + LSB_60_NV / 100, 1'b1);
        end

        // Range ends: an offset of -63 LSB keeps every bit (code 127) and one
        // above +63 LSB clears every bit (code 0); a step inside gives 126 and 1.
        search("range end, code 127", -63 * LSB_60_NV, 1'b1, 1);
        search("one step inside, code 126", -62 * LSB_60_NV - LSB_60_NV / 2, 1'b1, 0);
        search("range end, code 0", 63 * LSB_60_NV + LSB_60_NV / 100, 1'b1, 1);
        search("one step inside, code 1", 63 * LSB_60_NV, 1'b1, 0);
        foreach (saturated[index]) begin
            search($sformatf("offset +%0d LSB", saturated[index]), saturated[index] * LSB_60_NV + 1, 1'b1, 1);
            search($sformatf("offset -%0d LSB", saturated[index]), -saturated[index] * LSB_60_NV - 1, 1'b1, 1);
        end

        // enable with g60 low: the 60 dB search, then the 40 dB one, done once
        search("g60 low at enable, 0 uV", 0, 1'b0);
        search("g60 low at enable, +23.7 uV", 23700, 1'b0);
        search("g60 low at enable, -130.0 uV", -130000, 1'b0);
        search("g60 low at enable, -1.5 mV", -1500000, 1'b0);
        search_at("g60 low at enable, +41.0 uV at 60 dB, -117.0 uV at 40 dB", 41000, -117000, 1'b0);
        search_at("g60 low at enable, -8.8 uV at 60 dB, +302.5 uV at 40 dB", -8800, 302500, 1'b0);

        // range ends at 40 dB, and a 60 dB range end that the 40 dB search follows
        search_at("g60 low at enable, 40 dB range end, code 0", 0, 64 * 10 * LSB_60_NV, 1'b0, 1);
        search_at("g60 low at enable, 40 dB range end, code 127", 0, -63 * 10 * LSB_60_NV, 1'b0, 1);
        search_at("g60 low at enable, 40 dB one step inside, code 1", 0, 63 * 10 * LSB_60_NV, 1'b0, 0);
        search_at("g60 low at enable, 60 dB range end only", 500000, 50000, 1'b0, 0);
        search_at("g60 low at enable, 60 dB range end, 40 dB one step inside", -63 * LSB_60_NV, -62 * 10 * LSB_60_NV,
                  1'b0, 0);

        // the offset moves between the searches, before the 40 dB search's first strobe
        power_up("g60 low at enable, offset moves after the restart", 12000, -30000, 1'b0);
        wait_edges(ONE_SEARCH + 20);
        offset_40_nv = 95000;
        wait_edges(TWO_SEARCHES - ONE_SEARCH - 20 + 4);
        end_scenario(2, 1);

        // g60 falls in the 60 dB search: the 40 dB search follows it at once
        for (int period = 0; period < DONE_PERIOD; period += 3) begin
            power_up($sformatf("g60 falls in period %0d of the 60 dB search", period), -61300, 23700, 1'b1);
            wait_edges(2 + 16 * period + 7);
            #(200) g60 = 1'b0;
            wait_edges(TWO_SEARCHES - 16 * period - 7 + 4);
            end_scenario(2, 1);
            check_done_time();
        end

        // g60 falls at every clk near the end of the 60 dB search: the restart
        // comes either before done or one period after it. A fall that reaches
        // the synchroniser's first stage by the last edge of period 17 keeps done
        // low, and a later one lets done rise for a clk period or more.
        for (int delay = 0; delay < 24; delay++) begin
            power_up($sformatf("g60 falls at count %0d of period %0d", (ONE_SEARCH - 22 + delay) % 16,
                               (ONE_SEARCH - 22 + delay) / 16), 23700, -61300, 1'b1);
            wait_edges(ONE_SEARCH - 20 + delay);
            #(200 + 50 * delay) g60 = 1'b0;
            wait_edges(TWO_SEARCHES - ONE_SEARCH + 20 + 16 + 4);
            end_scenario(2, delay < 19 ? 1 : 2);
        end

        // g60 rises in the 40 dB search after an enable at g60 low: a 60 dB search follows
        power_up("g60 low at enable, high in the 40 dB search", -61300, 23700, 1'b0);
        wait_edges(ONE_SEARCH + 16 * 6);
        #300 g60 = 1'b1;
        wait_edges(TWO_SEARCHES + 16 * (DONE_PERIOD - 2) - ONE_SEARCH - 16 * 6 + 4);
        end_scenario(3, 1);

        // g60 low at enable but high by period 10 needs no second search
        power_up("g60 low at enable, high by period 10", 40000, -40000, 1'b0);
        wait_edges(2 + 16 * 10);
        #400 g60 = 1'b1;
        wait_edges(ONE_SEARCH - 2 - 16 * 10 + 40);
        end_scenario(1, 1);

        // a short low pulse of g60 in the search, seen by the synchroniser, changes nothing
        power_up("g60 pulses low in period 9", 40000, -40000, 1'b1);
        wait_edges(2 + 16 * 9);
        #400 g60 = 1'b0;
        wait_edges(3);
        #400 g60 = 1'b1;
        wait_edges(ONE_SEARCH - 2 - 16 * 9 - 3 + 40);
        end_scenario(1, 1);

        // g60 changes after done, at every count of a period, then back
        for (int delay = 0; delay < 18; delay++) begin
            power_up($sformatf("g60 falls %0d clk after done", delay), delay % 2 ? 23700 : -61300,
                     delay % 2 ? -4400 : 61300, 1'b1);
            wait_edges(ONE_SEARCH + delay);
            #(200 + 50 * delay) g60 = 1'b0;
            wait_edges(2 + 16 + 16 * (DONE_PERIOD - 2) + 3 + delay % 5);
            #(100) g60 = 1'b1;
            wait_edges(2 + 16 + 16 * (DONE_PERIOD - 2) + 4);
            end_scenario(3, 3);
        end

        // g60 back high during the 40 dB search after done: the 60 dB search follows
        // at the end of it, and done rises once more
        power_up("g60 falls after done, rises in the 40 dB search", -61300, 7000, 1'b1);
        wait_edges(ONE_SEARCH + 5);
        #300 g60 = 1'b0;
        wait_edges(2 + 16 + 16 * 9);
        #300 g60 = 1'b1;
        wait_edges(16 * 7 + 16 + 16 * (DONE_PERIOD - 2) + 8);
        end_scenario(3, 2);

        // a short low pulse of g60 after done, seen by the synchroniser: done falls
        // and the search repeats at 60 dB
        power_up("g60 pulses low after done", 23700, -61300, 1'b1);
        wait_edges(ONE_SEARCH + 21);
        #300 g60 = 1'b0;
        wait_edges(2);
        #300 g60 = 1'b1;
        wait_edges(16 + 16 * (DONE_PERIOD - 2) + 4);
        end_scenario(2, 2);

        // a low pulse of g60 between two rising clk edges is never seen
        power_up("g60 pulses low for 1 us after done", 23700, -61300, 1'b1);
        wait_edges(ONE_SEARCH + 7);
        #300 g60 = 1'b0;
        #1000 g60 = 1'b1;
        wait_edges(16 * (DONE_PERIOD - 2) + 16);
        end_scenario(1, 1);

        // a range end is held through a later search that ends inside the range
        power_up("trim_end held after a gain change", 300000, 0, 1'b1);
        wait_edges(ONE_SEARCH + 3);
        #300 g60 = 1'b0;
        wait_edges(2 + 16 + 16 * (DONE_PERIOD - 2) + 4);
        end_scenario(2, 2);
        if (!trim_end)
            fail(KEY_RANGE_END, "trim_end fell after a search inside the range");

        // reset at every clk period of both searches at g60 low
        for (int moment = 0; moment < TWO_SEARCHES + 8; moment++) begin
            automatic int which = moment % 3;

            power_up($sformatf("%0s low at clk %0d after the release", which == 0 ? "en" :
                               which == 1 ? "bias_ok" : "en and bias_ok", moment),
                     moment % 4 ? -45500 : 189000, moment % 5 ? 12000 : -2000000, 1'b0);
            wait_edges(moment);
            #(drop_delays[moment % 6]);
            drop(which);

            // Odd moments drop for 600 ns, which holds no rising clk edge, and even
            // ones for three clk periods.
            if (moment % 2)
                #(600);
            else
                wait_edges(3);
            searches   = 0;
            done_rises = 0;
            en         = 1'b1;
            bias_ok    = 1'b1;
            wait_edges(TWO_SEARCHES + 4);
            end_scenario(2, 1);
            check_done_time();
        end

        $display("searches = %0d", searches_total);
        $display("failures = %0d", failures);
        if (lines > MAX_LINES)
            $display("(%0d more failure lines not shown)", lines - MAX_LINES);
        $finish;
    end

endmodule
