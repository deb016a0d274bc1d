`timescale 1ns / 1ps

module tb_logic;

    localparam int CYCLES = 100;
    localparam int MAX_CASES = 1024;
    localparam int SWITCHES = 23;
    localparam int BITS = SWITCHES + 28;
    localparam int NODES = 26;
    localparam int MEMBERS = 6;
    localparam int GAP = 900;
    localparam int FRAME = 1000;
    localparam int LADDER_WAKE = 40;
    localparam int MAX_CONVERSIONS = 1024;
    localparam int MAX_EDGES = 60000;

    logic clk = 1'b0;
    logic rst_n;
    logic [6:0] cmp = 'x;
    logic lp = 1'b0;
    logic en = 1'b1;

    logic a_vin, a_top, a_amp, a_cfr, a_out, a_park, a_xv;
    logic [6:0] a_hi, a_lo;
    logic b_top, b_amp, b_cfr, b_out, b_park, b_xv;
    logic [6:0] b_hi, b_lo;
    logic amp_rst, out_short, cm_share, cm_charge;
    logic mux_in, mux_out, c_gate, c_sig, c_tap, strobe;
    logic amp_pd, lad_pd;
    logic [9:0] code;
    logic code_valid, overrange;
    logic [15:0] estimate;

    biera_ctrl dut (.*);

    always #25 clk = ~clk;

    // switch groups in a fixed order, then the dac bits a_hi, a_lo, b_hi, b_lo, bit 0 first
    localparam int A_VIN = 0, A_TOP = 1, A_AMP = 2, A_CFR = 3, A_OUT = 4, A_PARK = 5, A_XV = 6, B_TOP = 7,
        B_AMP = 8, B_CFR = 9, B_OUT = 10, B_PARK = 11, B_XV = 12, AMP_RST = 13, OUT_SHORT = 14, CM_SHARE = 15,
        CM_CHARGE = 16, MUX_IN = 17, MUX_OUT = 18, C_GATE = 19, C_SIG = 20, C_TAP = 21, STROBE = 22;
    string names [SWITCHES] = '{
        "a_vin", "a_top", "a_amp", "a_cfr", "a_out", "a_park", "a_xv",
        "b_top", "b_amp", "b_cfr", "b_out", "b_park", "b_xv",
        "amp_rst", "out_short", "cm_share", "cm_charge",
        "mux_in", "mux_out", "c_gate", "c_sig", "c_tap", "strobe"
    };

    function automatic logic [BITS-1:0] switches();
        return {b_lo, b_hi, a_lo, a_hi,
                strobe, c_tap, c_sig, c_gate, mux_out, mux_in,
                cm_charge, cm_share, out_short, amp_rst,
                b_xv, b_park, b_out, b_cfr, b_amp, b_top,
                a_xv, a_park, a_out, a_cfr, a_amp, a_top, a_vin};
    endfunction

    function automatic string bit_name(int index);
        string arrays [4] = '{"a_hi", "a_lo", "b_hi", "b_lo"};
        if (index < SWITCHES) return names[index];
        return $sformatf("%s[%0d]", arrays[(index - SWITCHES) / 7], (index - SWITCHES) % 7);
    endfunction

    function automatic int dac(int array, int segment);
        return SWITCHES + 7 * array + segment;
    endfunction

    function automatic bit between(int n, int first, int last);
        return n >= first && n <= last;
    endfunction

    // closed cycles of each switch group, from the cycle schedule
    function automatic logic [SWITCHES-1:0] schedule(int n, bit fast_track);
        logic [SWITCHES-1:0] closed;
        closed[A_VIN] = between(n, 97, 99) || between(n, 0, 49);
        closed[A_TOP] = between(n, 97, 99) || between(n, 0, 49) || between(n, 67, 79);
        closed[A_AMP] = between(n, 55, 65) || between(n, 85, 95);
        closed[A_CFR] = between(n, 97, 99) || between(n, 0, 53) || between(n, 67, 83);
        closed[A_OUT] = between(n, 70, 80);
        closed[A_PARK] = between(n, 67, 68);
        closed[A_XV] = between(n, 55, 68) || between(n, 85, 95);
        closed[B_TOP] = between(n, 82, 99) || between(n, 0, 64);
        closed[B_AMP] = between(n, 70, 80);
        closed[B_CFR] = between(n, 82, 99) || between(n, 0, 68);
        closed[B_OUT] = between(n, 55, 65);
        closed[B_PARK] = between(n, 82, 99) || between(n, 0, 53);
        closed[B_XV] = between(n, 70, 99) || between(n, 0, 53);
        closed[AMP_RST] = between(n, 97, 99) || between(n, 0, 53);
        closed[OUT_SHORT] = between(n, 97, 99) || between(n, 0, 54) || between(n, 67, 69)
                         || between(n, 82, 84);
        closed[CM_SHARE] = between(n, 97, 99) || between(n, 0, 48) || between(n, 52, 53)
                        || between(n, 67, 68) || between(n, 82, 83);
        closed[CM_CHARGE] = between(n, 55, 65) || between(n, 70, 80) || between(n, 85, 95);
        closed[MUX_IN] = between(n, 97, 99) || between(n, 0, 49);
        closed[MUX_OUT] = between(n, 52, 95);
        closed[C_GATE] = between(n, 0, 49) || between(n, 55, 64) || between(n, 70, 79) || between(n, 85, 94);
        closed[C_SIG] = between(n, 0, 49) || between(n, 55, 65) || between(n, 70, 80) || between(n, 85, 95);
        closed[C_TAP] = between(n, 52, 53) || between(n, 67, 68) || between(n, 82, 83) || between(n, 97, 98);
        closed[STROBE] = n == 53 || n == 68 || n == 83 || n == 98;

        // the first track after reset, after a clamped code or after an idle stretch refreshes the cmfb
        // every four cycles
        if (fast_track && n <= 47) begin
            closed[CM_SHARE] = n % 4 == 0;
            closed[CM_CHARGE] = n % 4 == 2;
        end
        return closed;
    endfunction

    // switch bits that meet on one node, -1 where a node has fewer
    int nodes [NODES][MEMBERS];
    string node_names [NODES];

    task automatic join_node(int node, string name, int m0, int m1, int m2 = -1, int m3 = -1, int m4 = -1,
                             int m5 = -1);
        int members [MEMBERS] = '{m0, m1, m2, m3, m4, m5};
        node_names[node] = name;
        for (int member = 0; member < MEMBERS; member++) nodes[node][member] = members[member];
    endtask

    initial begin
        join_node(0, "a top plates", A_TOP, A_AMP);
        join_node(1, "a cf plate", A_CFR, A_AMP);
        join_node(2, "a extra unit", A_VIN, A_OUT, A_XV);
        join_node(3, "b top plates", B_TOP, B_AMP);
        join_node(4, "b cf plate", B_CFR, B_AMP);
        join_node(5, "b extra unit", B_OUT, B_XV);
        join_node(6, "amplifier input", AMP_RST, A_AMP, B_AMP);
        join_node(7, "amplifier output", OUT_SHORT, A_AMP, B_AMP, A_OUT, B_OUT, MUX_OUT);
        join_node(8, "signal bus", MUX_IN, MUX_OUT, C_SIG);
        join_node(9, "comparator capacitors", C_SIG, C_TAP);
        join_node(10, "cmfb capacitors", CM_SHARE, CM_CHARGE);
        join_node(11, "input", A_VIN, MUX_IN);
        for (int segment = 0; segment < 7; segment++) begin
            join_node(12 + segment, $sformatf("a segment %0d", segment), A_VIN, A_OUT, A_PARK,
                      dac(0, segment), dac(1, segment));
            join_node(19 + segment, $sformatf("b segment %0d", segment), B_OUT, B_PARK,
                      dac(2, segment), dac(3, segment));
        end
    end

    // cases
    logic [6:0] decisions [MAX_CASES][4];
    int codes [MAX_CASES];
    int estimates [MAX_CASES];
    int cases = 0;
    int failures = 0;

    task automatic read_cases(string path);
        int file, words, code, value;
        string text;
        logic [6:0] d [4];
        real vin;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        while ($fgets(text, file)) begin
            if (text.len() < 2 || text[0] == "#") continue;
            words = $sscanf(text, "%b %b %b %b %d %d %f", d[0], d[1], d[2], d[3], code, value, vin);
            if (words != 7 || cases == MAX_CASES) $fatal(1, "unreadable case: %s", text);
            for (int step = 0; step < 4; step++) decisions[cases][step] = d[step];
            codes[cases] = code;
            estimates[cases] = value;
            cases++;
        end
        $fclose(file);
        if (cases == 0) $fatal(1, "no cases in %s", path);
    endtask

    string stage = "200 kS/s";

    task automatic fail(string message);
        failures++;
        $display("FAIL at %0.0f ns (%s): %s", $realtime, stage, message);
    endtask

    // conversion 0 is the warm-up and repeats case 0; conversion c then runs case c - 1, round the cases
    function automatic int case_of(int conversion);
        return conversion == 0 ? 0 : (conversion - 1) % cases;
    endfunction

    int edge_count = -1;
    int conversion = -1;
    int cycle = CYCLES - 1;

    // sequencer model, the state after each edge. lp and en reach it through two flip-flops, so an
    // edge acts on the levels that the pins held before the edge two earlier
    typedef enum {AFTER_RESET, AFTER_END, AFTER_GAP, AFTER_CUT_GAP, AFTER_OFF} start_kind;
    start_kind started [MAX_CONVERSIONS];
    bit fast [MAX_CONVERSIONS];
    bit idle = 1'b0;
    bit off = 1'b0;
    int idle_cycles = 0;
    bit lp_first = 1'b0, lp_second = 1'b0;
    bit en_first = 1'b1, en_second = 1'b1;
    int finished = -1;

    function automatic bit woke(int number);
        return started[number] == AFTER_GAP || started[number] == AFTER_CUT_GAP || started[number] == AFTER_OFF;
    endfunction

    // the first conversion after reset or after en rises is never flagged valid
    function automatic bit warming(int number);
        return started[number] == AFTER_RESET || started[number] == AFTER_OFF;
    endfunction

    task automatic begin_conversion(start_kind how);
        conversion++;
        if (conversion == MAX_CONVERSIONS) $fatal(1, "more than %0d conversions", MAX_CONVERSIONS);
        cycle = 0;
        idle = 1'b0;
        off = 1'b0;
        started[conversion] = how;
        fast[conversion] = how != AFTER_END || clamped(estimates[case_of(conversion - 1)]);
    endtask

    task automatic step();
        bit lp_seen, en_seen;
        lp_seen = lp_second;
        en_seen = en_second;
        lp_second = lp_first;
        en_second = en_first;
        lp_first = lp;
        en_first = en;
        finished = -1;

        if (idle) begin
            if (!en_seen) begin
                off = 1'b1;
                idle_cycles++;
            end else if (off)
                begin_conversion(AFTER_OFF);
            else if (!lp_seen)
                begin_conversion(AFTER_CUT_GAP);
            else if (idle_cycles == GAP)
                begin_conversion(AFTER_GAP);
            else
                idle_cycles++;
        end else if (cycle == CYCLES - 1) begin
            finished = conversion;
            if (!en_seen || lp_seen) begin
                cycle = 0;
                idle = 1'b1;
                off = !en_seen;
                idle_cycles = 1;
            end else
                begin_conversion(conversion < 0 ? AFTER_RESET : AFTER_END);
        end else
            cycle++;
    endtask

    function automatic string place();
        if (idle) return $sformatf("idle cycle %0d after conversion %0d", idle_cycles, conversion);
        return $sformatf("conversion %0d cycle %0d", conversion, cycle);
    endfunction

    // decisions settle 10 ns after the strobe edge and are gone 5 ns after the edge that registers them
    always @(posedge clk) if (rst_n) begin
        #5;
        if (!idle)
            case (cycle)
                53, 68, 83, 98: #5 cmp = decisions[case_of(conversion)][(cycle - 53) / 15];
                54, 69, 84, 99: cmp = 'x;
                default: ;
            endcase
    end

    logic [BITS-1:0] present, previous;
    logic [9:0] held;

    // while idle every switch holds its cycle-0 level, except b_out, which parks the amplifier outputs
    // in a 20 kS/s gap but not while en holds the converter off
    task automatic check_phases();
        logic [SWITCHES-1:0] closed;
        if (idle) begin
            closed = schedule(0, 1'b0);
            closed[B_OUT] = !off;
        end else
            closed = schedule(cycle, fast[conversion]);
        for (int index = 0; index < SWITCHES; index++)
            if (present[index] !== closed[index])
                fail($sformatf("%s: %s is %b, expected %b", place(), names[index], present[index], closed[index]));
    endtask

    // power-down while idle, and the ladder through the first LADDER_WAKE cycles of a woken conversion
    task automatic check_power();
        logic ladder;
        ladder = idle || (woke(conversion) && cycle < LADDER_WAKE);
        if (amp_pd !== idle)
            fail($sformatf("%s: amp_pd is %b, expected %b", place(), amp_pd, idle));
        if (lad_pd !== ladder)
            fail($sformatf("%s: lad_pd is %b, expected %b", place(), lad_pd, ladder));
        if (idle && dut.cycle !== 7'd0)
            fail($sformatf("%s: the counter is at %0d", place(), dut.cycle));
    endtask

    // dac bits of the amplifying array from the decision just registered
    task automatic check_dac();
        logic [6:0] expected [4];
        logic [6:0] level;
        int number;
        number = case_of(conversion);
        for (int array = 0; array < 4; array++) expected[array] = 7'b0;
        level = 7'b0;
        if (!idle) begin
            if (between(cycle, 55, 65)) level = decisions[number][0];
            if (between(cycle, 85, 95)) level = decisions[number][2];
            if (between(cycle, 55, 65) || between(cycle, 85, 95)) begin
                expected[0] = level;
                expected[1] = ~level;
            end
            if (between(cycle, 70, 80)) begin
                expected[2] = decisions[number][1];
                expected[3] = ~decisions[number][1];
            end
        end
        for (int array = 0; array < 4; array++)
            for (int segment = 0; segment < 7; segment++)
                if (present[dac(array, segment)] !== expected[array][segment])
                    fail($sformatf("%s: %s is %b, expected %b", place(), bit_name(dac(array, segment)),
                                   present[dac(array, segment)], expected[array][segment]));
    endtask

    // R1 of the design review: no break and make on one node at one edge
    task automatic check_nodes();
        bit opened, closed;
        int index;
        for (int node = 0; node < NODES; node++) begin
            opened = 1'b0;
            closed = 1'b0;
            for (int member = 0; member < MEMBERS; member++) begin
                index = nodes[node][member];
                if (index < 0) continue;
                // the output short moves no charge off the summing node
                if (previous[index] === 1'b1 && present[index] === 1'b0 && index != OUT_SHORT) opened = 1'b1;
                if (previous[index] === 1'b0 && present[index] === 1'b1) closed = 1'b1;
            end
            if (opened && closed)
                fail($sformatf("%s: %s breaks and makes on one edge", place(), node_names[node]));
        end
    endtask

    // the rounded estimate lies outside codes 0 to 1023
    function automatic logic clamped(int value);
        int offset_code;
        offset_code = ((value + 16) >>> 5) + 512;
        return offset_code < 0 || offset_code > 1023;
    endfunction

    bit latched = 1'b0;
    int last_pulse = -1;
    int frames = 0;
    int cut_gaps = 0;
    int warm_ups = 0;
    int after_warm_ups = 0;

    // code of each conversion at the edge that ends it, flagged unless it warmed up, then held
    task automatic check_code();
        int number;
        bit flagged;
        flagged = finished >= 0 && !warming(finished);
        if (code_valid !== flagged)
            fail($sformatf("%s: code_valid is %b, expected %b", place(), code_valid, flagged));
        if (finished >= 0) begin
            number = case_of(finished);
            held = code;
            latched = 1'b1;
            if (code !== 10'(codes[number]))
                fail($sformatf("conversion %0d: code %0d, expected %0d for case %0d", finished, code,
                               codes[number], number));
            if (estimate !== 16'(estimates[number]))
                fail($sformatf("conversion %0d: estimate %0d, expected %0d for case %0d", finished,
                               $signed(estimate), estimates[number], number));
            if (overrange !== clamped(estimates[number]))
                fail($sformatf("conversion %0d: overrange %b for estimate %0d of case %0d", finished,
                               overrange, estimates[number], number));
            if (started[finished] == AFTER_CUT_GAP) cut_gaps++;
            if (started[finished] == AFTER_OFF && code_valid === 1'b0) warm_ups++;
            if (finished > 0 && started[finished - 1] == AFTER_OFF && code_valid === 1'b1) after_warm_ups++;
        end else if (latched && code !== held) begin
            fail($sformatf("%s: code moved from %0d to %0d", place(), held, code));
        end
    endtask

    // with lp and en steady since before the last pulse, the next comes a frame later at 20 kS/s and a
    // conversion later at 200 kS/s. a change first sampled at edge k acts from edge k + 2
    logic lp_before = 1'b0, en_before = 1'b1;
    int pins_moved = 0;

    task automatic check_frame();
        int expected;
        if (lp !== lp_before || en !== en_before) pins_moved = edge_count;
        lp_before = lp;
        en_before = en;
        if (code_valid !== 1'b1) return;
        if (last_pulse >= 0 && en && pins_moved + 2 <= last_pulse) begin
            expected = lp ? FRAME : CYCLES;
            if (lp) frames++;
            if (edge_count - last_pulse != expected)
                fail($sformatf("%s: code_valid %0d cycles after the last, expected %0d", place(),
                               edge_count - last_pulse, expected));
        end
        last_pulse = edge_count;
    endtask

    // the model moves on at the edge, every check sits 1 ns after it
    always @(posedge clk) if (rst_n) begin
        edge_count++;
        step();
        #1;
        present = switches();
        check_phases();
        check_power();
        check_dac();
        check_nodes();
        check_code();
        check_frame();
        previous = present;
        if (edge_count == MAX_EDGES) begin
            fail($sformatf("the plan did not finish in %0d cycles", MAX_EDGES));
            report();
        end
    end

    // the plan, stage by stage: each step sets one pin to a level 10 ns after the edge that starts the
    // given cycle of a conversion or of an idle stretch, then waits for the given number of conversions to end
    typedef enum bit {IN_CONVERSION, IN_IDLE} stretch;
    typedef enum bit {LP_PIN, EN_PIN} pin_name;
    typedef struct packed {int stage; stretch where; int count; pin_name pin; bit level; int endings;} plan_step;
    localparam int STEPS = 20;

    string stages [11] = '{
        "lp rises in a conversion", "lp falls in a conversion", "lp rises at cycle 98", "lp falls at cycle 97",
        "lp falls in a gap", "en low at 200 kS/s", "en falls in an lp conversion", "en falls in a gap",
        "en pulse in a conversion", "lp rises while off", "back to 200 kS/s"
    };

    plan_step plan [STEPS] = '{
        '{0, IN_CONVERSION, 30, LP_PIN, 1'b1, 4},
        '{1, IN_CONVERSION, 60, LP_PIN, 1'b0, 3},
        // cycle 97 is the last in which a change still reaches the end of its conversion
        '{2, IN_CONVERSION, 98, LP_PIN, 1'b1, 3},
        '{3, IN_CONVERSION, 97, LP_PIN, 1'b0, 2},
        '{4, IN_CONVERSION, 10, LP_PIN, 1'b1, 0},
        '{4, IN_IDLE, 300, LP_PIN, 1'b0, 2},
        '{5, IN_CONVERSION, 40, EN_PIN, 1'b0, 0},
        '{5, IN_IDLE, 250, EN_PIN, 1'b1, 3},
        '{6, IN_CONVERSION, 20, LP_PIN, 1'b1, 2},
        '{6, IN_CONVERSION, 70, EN_PIN, 1'b0, 0},
        '{6, IN_IDLE, 120, EN_PIN, 1'b1, 3},
        '{7, IN_IDLE, 400, EN_PIN, 1'b0, 0},
        '{7, IN_IDLE, 600, EN_PIN, 1'b1, 2},
        '{8, IN_CONVERSION, 5, LP_PIN, 1'b0, 1},
        '{8, IN_CONVERSION, 20, EN_PIN, 1'b0, 0},
        '{8, IN_CONVERSION, 60, EN_PIN, 1'b1, 2},
        '{9, IN_CONVERSION, 50, EN_PIN, 1'b0, 0},
        '{9, IN_IDLE, 50, LP_PIN, 1'b1, 0},
        '{9, IN_IDLE, 100, EN_PIN, 1'b1, 3},
        '{10, IN_CONVERSION, 30, LP_PIN, 1'b0, 3}
    };

    task automatic run_plan();
        plan_step move;
        for (int index = 0; index < STEPS; index++) begin
            move = plan[index];
            stage = stages[move.stage];
            do begin
                @(posedge clk);
                #10;
            end while (move.where == IN_IDLE ? !idle || idle_cycles != move.count : idle || cycle != move.count);
            if (move.pin == LP_PIN) lp = move.level;
            else en = move.level;
            after_endings(move.endings);
        end
    endtask

    task automatic after_endings(int count);
        for (int ending = 0; ending < count; ending++)
            do begin
                @(posedge clk);
                #10;
            end while (finished < 0);
    endtask

    // a plan that skipped a case it was written for fails too
    task automatic report();
        if (frames < 7) fail($sformatf("%0d whole 20 kS/s frames, expected 7 or more", frames));
        if (cut_gaps < 1) fail("no gap cut short by lp");
        if (warm_ups < 4 || after_warm_ups < 4)
            fail($sformatf("%0d warm-ups after en rose and %0d valid conversions after them, expected 4 each",
                           warm_ups, after_warm_ups));
        $display("conversions = %0d", conversion + 1);
        $display("failures = %0d", failures);
        $finish;
    endtask

    initial begin
        string path;
        if (!$value$plusargs("cases=%s", path)) path = "tests/cases/logic_decisions.txt";
        read_cases(path);
        rst_n = 1'b1;
        #1 rst_n = 1'b0;
        #59 previous = switches();
        rst_n = 1'b1;
        wait (edge_count == (cases + 1) * CYCLES + 2);

        run_plan();
        repeat (2) @(posedge clk);
        #5;
        report();
    end

endmodule
