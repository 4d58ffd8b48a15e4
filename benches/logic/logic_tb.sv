// Self-checking testbench of habchop_ctrl around the behavioural channel

`timescale 1ns / 1ps

module logic_tb;

    localparam realtime CLK_PERIOD   = 3125.0;
    localparam longint  STEP_NV      = channel::STEP_NV;
    localparam longint  LSB_60_NV    = STEP_NV / 1000;
    localparam int      DONE_PERIOD  = 22;
    localparam int      MAX_LINES    = 60;

    // keys of the checks, one failure each per scenario
    localparam int KEY_CHOP = 0, KEY_SA = 1, KEY_SB = 2, KEY_BANK = 3, KEY_STROBE = 4,
                   KEY_RST1 = 5, KEY_RST2 = 6, KEY_SHORT_IN = 7, KEY_DET_ON = 8, KEY_G20 = 9,
                   KEY_HALF = 10, KEY_TRIM = 11, KEY_DONE = 12, KEY_CODE = 13,
                   KEY_RESIDUAL = 14, KEY_ASYNC = 15, KEY_SEARCHES = 16;

    // device and channel
    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic       bias_ok = 1'b0;
    logic       g60 = 1'b1;
    logic       comp;
    longint     offset_nv = 0;
    logic       chop, sa, sb, bank, strobe, rst1, rst2, short_in, det_on, g20, half, done;
    logic [5:0] trim;

    always #(CLK_PERIOD / 2) clk = ~clk;

    habchop_ctrl dut (
        .clk, .en, .bias_ok, .comp, .g60,
        .chop, .sa, .sb, .bank, .strobe, .rst1, .rst2, .short_in, .det_on, .g20, .half, .trim, .done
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

        for (int code = 0; code < 64; code++)
            if (channel::output_nv(offset, code, 1'b1, at_60) <= 0)
                found = code;
        return found;
    endfunction

    // expected sequence, from the release and from each gain change
    logic     arst_n;
    bit       running = 1'b0;
    int       sync_edges = 0;
    int       edges_since_release = 0;
    int       edges_in_sequence = 0;
    int       first_period = 0;
    bit       search_60 = 1'b1;
    bit [1:0] g60_seen = 2'b00;
    int       code_expected = 32;
    bit       code_checked = 1'b0;
    int       searches = 0;
    int       searches_total = 0;

    assign arst_n = en & bias_ok;

    function automatic int period_now();
        return first_period + edges_in_sequence / 16;
    endfunction

    task automatic start_search(bit at_60);
        search_60     = at_60;
        code_expected = reference_code(offset_nv, at_60);
        code_checked  = 1'b0;
    endtask

    always @(negedge arst_n) begin
        running    = 1'b0;
        sync_edges = 0;
        g60_seen   = 2'b00;
    end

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
                // once done, a new gain restarts from period 2 at the end of a period
                if (period_now() >= DONE_PERIOD && g60_seen[1] != search_60 &&
                    edges_since_release % 16 == 15) begin
                    edges_in_sequence = 0;
                    first_period      = 2;
                    start_search(g60_seen[1]);
                end else begin
                    edges_in_sequence++;
                end
                edges_since_release++;
            end
            g60_seen = {g60_seen[0], g60};
        end
    end

    function automatic int decisions(int period, int count);
        int made = 0;

        for (int bit_number = 0; bit_number < 6; bit_number++)
            if (6 + 3 * bit_number < period || (6 + 3 * bit_number == period && count >= 13))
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
        if (sa)                 names = {names, " sa"};
        if (sb)                 names = {names, " sb"};
        if (bank)               names = {names, " bank"};
        if (strobe)             names = {names, " strobe"};
        if (!rst1)              names = {names, " rst1"};
        if (!rst2)              names = {names, " rst2"};
        if (!short_in)          names = {names, " short_in"};
        if (det_on)             names = {names, " det_on"};
        if (!g20)               names = {names, " g20"};
        if (half)               names = {names, " half"};
        if (trim != 6'b100000)  names = {names, " trim"};
        if (done)               names = {names, " done"};
        return names;
    endfunction

    task automatic check_outputs();
        int  count, period, made, low_bits, trial;
        bit  is_done;

        if (!running || edges_since_release == 0) begin
            string names = off_reset();
            if (names != "")
                fail(KEY_ASYNC, $sformatf("not at reset:%s, %s", names, place()));
            return;
        end

        count   = edges_since_release % 16;
        period  = period_now();
        is_done = period >= DONE_PERIOD;

        // phases run on from the release, through gain changes
        expect_value(KEY_CHOP, "chop", chop, count < 8);
        expect_value(KEY_SA,   "sa",   sa,   count == 5 || count == 6);
        expect_value(KEY_SB,   "sb",   sb,   count == 13 || count == 14);
        expect_value(KEY_BANK, "bank", bank, ((edges_since_release + 1) / 16) % 2);

        expect_value(KEY_STROBE, "strobe", strobe,
                     period >= 4 && period < DONE_PERIOD && (period - 4) % 3 == 2 && count == 10);
        expect_value(KEY_RST1, "rst1", rst1, edges_since_release < 32);
        expect_value(KEY_RST2, "rst2", rst2, first_period == 0 ? edges_since_release < 34 : edges_in_sequence < 2);
        expect_value(KEY_HALF, "half", half, period >= 4 && period < DONE_PERIOD);
        expect_value(KEY_DONE, "done", done, is_done);
        expect_value(KEY_SHORT_IN, "short_in", short_in, !is_done);
        expect_value(KEY_DET_ON, "det_on", det_on, is_done);
        expect_value(KEY_G20, "g20", g20, is_done ? g60_seen[1] : search_60);

        // trial code: the bits decided so far, then the bit under test
        made     = decisions(period, count);
        low_bits = 6 - made;
        trial    = (code_expected >> low_bits) << low_bits;
        if (made < 6)
            trial |= 1 << (5 - made);
        expect_value(KEY_TRIM, "trim", trim, trial);

        if (is_done && !code_checked) begin
            longint residual = channel::output_nv(offset_nv, trim, 1'b0, search_60);
            bit     beyond_range = channel::output_nv(offset_nv < 0 ? -offset_nv : offset_nv, 0, 1'b0,
                                                      search_60) > 0;

            code_checked = 1'b1;
            searches++;
            searches_total++;
            expect_value(KEY_CODE, $sformatf("code for %0d nV at %0s", offset_nv, search_60 ? "60 dB" : "40 dB"),
                         trim, code_expected);

            // residual at the gain of the search with half off, inside +-31.5 LSB of offset
            if (!beyond_range && 2 * (residual < 0 ? -residual : residual) > STEP_NV)
                fail(KEY_RESIDUAL, $sformatf("residual %0.3f LSB after the search, %s",
                                             real'(residual) / real'(STEP_NV), place()));
        end
    endtask

    always @(negedge clk)
        check_outputs();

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
    endtask

    task automatic end_scenario(int searches_expected);
        if (searches != searches_expected)
            fail(KEY_SEARCHES, $sformatf("%0d searches finished, expected %0d", searches, searches_expected));
    endtask

    task automatic power_up(string name, longint offset, bit gain_60);
        wait_edges(1);
        en      = 1'b0;
        bias_ok = 1'b0;
        #1;
        begin_scenario(name);
        offset_nv = offset;
        g60       = gain_60;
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

    // one enable: the search at 60 dB, then at 40 dB when g60 is low
    task automatic search(string name, longint offset, bit gain_60);
        power_up(name, offset, gain_60);
        wait_edges(2 + 16 * DONE_PERIOD + 4);
        if (!gain_60)
            wait_edges(16 + 16 * (DONE_PERIOD - 2));
        end_scenario(gain_60 ? 1 : 2);
    endtask

    int boundaries[] = '{-31, -24, -9, -1, 0, 1, 2, 13, 27, 31};
    int saturated[]  = '{32, 33, 40, 400};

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

        // range ends and beyond, where the code saturates at 0 and 63
        search("offset +31.5 LSB", 63 * LSB_60_NV / 2, 1'b1);
        search("offset -31.5 LSB", -63 * LSB_60_NV / 2, 1'b1);
        foreach (saturated[index]) begin
            search($sformatf("offset +%0d LSB", saturated[index]), saturated[index] * LSB_60_NV + 1, 1'b1);
            search($sformatf("offset -%0d LSB", saturated[index]), -saturated[index] * LSB_60_NV - 1, 1'b1);
        end

        // enable with g60 low: 60 dB, then 40 dB
        search("g60 low at enable, +23.7 uV", 23700, 1'b0);
        search("g60 low at enable, -130.0 uV", -130000, 1'b0);
        search("g60 low at enable, -1.5 mV", -1500000, 1'b0);

        // g60 changes after done, at every count of a period, then back
        for (int delay = 0; delay < 18; delay++) begin
            power_up($sformatf("g60 falls %0d clk after done", delay), delay % 2 ? 23700 : -61300, 1'b1);
            wait_edges(2 + 16 * DONE_PERIOD + delay);
            #(200 + 50 * delay) g60 = 1'b0;
            wait_edges(2 + 16 + 16 * (DONE_PERIOD - 2) + 3 + delay % 5);
            #(100) g60 = 1'b1;
            wait_edges(2 + 16 + 16 * (DONE_PERIOD - 2) + 4);
            end_scenario(3);
        end

        // g60 back high during the search at 40 dB: once done, the search runs again at 60 dB
        power_up("g60 falls after done, rises in the search at 40 dB", -61300, 1'b1);
        wait_edges(2 + 16 * DONE_PERIOD + 5);
        #300 g60 = 1'b0;
        wait_edges(2 + 16 + 16 * 9);
        #300 g60 = 1'b1;
        wait_edges(16 * 11 + 16 + 16 * (DONE_PERIOD - 2) + 8);
        end_scenario(3);

        // g60 that rises again before the search ends needs no second search
        power_up("g60 low at enable, high by period 10", 40000, 1'b0);
        wait_edges(2 + 16 * 10);
        #400 g60 = 1'b1;
        wait_edges(16 * 12 + 40);
        end_scenario(1);

        // reset at every clk period of the search, the gain change and the second search
        for (int moment = 0; moment < 2 + 16 * DONE_PERIOD + 16 + 16 * (DONE_PERIOD - 2) + 8; moment++) begin
            automatic int which = moment % 3;

            power_up($sformatf("%0s low at clk %0d after the release", which == 0 ? "en" :
                               which == 1 ? "bias_ok" : "en and bias_ok", moment), -45500, 1'b0);
            wait_edges(moment);
            #(drop_delays[moment % 6]);
            drop(which);

            // Odd moments drop for 600 ns, which holds no rising clk edge, and even
            // ones for three clk periods.
            if (moment % 2)
                #(600);
            else
                wait_edges(3);
            en      = 1'b1;
            bias_ok = 1'b1;
            searches = 0;
            wait_edges(2 + 16 * DONE_PERIOD + 16 + 16 * (DONE_PERIOD - 2) + 4);
            end_scenario(2);
        end

        $display("searches = %0d", searches_total);
        $display("failures = %0d", failures);
        if (lines > MAX_LINES)
            $display("(%0d more failure lines not shown)", lines - MAX_LINES);
        $finish;
    end

endmodule
