`timescale 1ns / 1ps

module tb_logic;

    localparam int CYCLES = 100;
    localparam int MAX_CASES = 1024;
    localparam int SWITCHES = 23;
    localparam int BITS = SWITCHES + 28;
    localparam int NODES = 26;
    localparam int MEMBERS = 6;

    logic clk = 1'b0;
    logic rst_n;
    logic [6:0] cmp = 'x;

    logic a_vin, a_top, a_amp, a_cfr, a_out, a_park, a_xv;
    logic [6:0] a_hi, a_lo;
    logic b_top, b_amp, b_cfr, b_out, b_park, b_xv;
    logic [6:0] b_hi, b_lo;
    logic amp_rst, out_short, cm_share, cm_charge;
    logic mux_in, mux_out, c_gate, c_sig, c_tap, strobe;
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

        // the first track after reset or after a clamped code refreshes the cmfb every four cycles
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

    task automatic fail(string message);
        failures++;
        $display("FAIL at %0.0f ns: %s", $realtime, message);
    endtask

    // conversion 0 is the warm-up and repeats case 0; conversion c then runs case c - 1
    function automatic int case_of(int conversion);
        return conversion == 0 ? 0 : conversion - 1;
    endfunction

    int edge_count = -1;
    int conversion, cycle;

    // decisions settle 10 ns after the strobe edge and are gone 5 ns after the edge that registers them
    always @(posedge clk) if (rst_n) begin
        #5;
        if (edge_count / CYCLES <= cases)
            case (edge_count % CYCLES)
                53, 68, 83, 98: #5 cmp = decisions[case_of(edge_count / CYCLES)][(edge_count % CYCLES - 53) / 15];
                54, 69, 84, 99: cmp = 'x;
                default: ;
            endcase
    end

    logic [BITS-1:0] present, previous;
    logic [9:0] held;

    task automatic check_phases();
        logic [SWITCHES-1:0] closed;
        closed = schedule(cycle, conversion == 0 || clamped(estimates[case_of(conversion - 1)]));
        for (int index = 0; index < SWITCHES; index++)
            if (present[index] !== closed[index])
                fail($sformatf("conversion %0d cycle %0d: %s is %b, expected %b",
                               conversion, cycle, names[index], present[index], closed[index]));
    endtask

    // dac bits of the amplifying array from the decision just registered
    task automatic check_dac();
        logic [6:0] expected [4];
        logic [6:0] level;
        int number;
        number = case_of(conversion);
        for (int array = 0; array < 4; array++) expected[array] = 7'b0;
        level = 7'b0;
        if (conversion <= cases) begin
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
                    fail($sformatf("conversion %0d cycle %0d: %s is %b, expected %b", conversion, cycle,
                                   bit_name(dac(array, segment)), present[dac(array, segment)],
                                   expected[array][segment]));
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
                fail($sformatf("conversion %0d cycle %0d: %s breaks and makes on one edge",
                               conversion, cycle, node_names[node]));
        end
    endtask

    // the rounded estimate lies outside codes 0 to 1023
    function automatic logic clamped(int value);
        int offset_code;
        offset_code = ((value + 16) >>> 5) + 512;
        return offset_code < 0 || offset_code > 1023;
    endfunction

    // code of conversion c - 1 at cycle 0 of conversion c, flagged unless c - 1 is the warm-up, then held
    task automatic check_code();
        int number;
        number = case_of(conversion - 1);
        if (code_valid !== (cycle == 0 && conversion > 1))
            fail($sformatf("conversion %0d cycle %0d: code_valid is %b", conversion, cycle, code_valid));
        if (cycle == 0 && conversion > 0) begin
            held = code;
            if (code !== 10'(codes[number]))
                fail($sformatf("conversion %0d: code %0d, expected %0d for case %0d", conversion - 1, code,
                               codes[number], number));
            if (estimate !== 16'(estimates[number]))
                fail($sformatf("conversion %0d: estimate %0d, expected %0d for case %0d", conversion - 1,
                               $signed(estimate), estimates[number], number));
            if (overrange !== clamped(estimates[number]))
                fail($sformatf("conversion %0d: overrange %b for estimate %0d of case %0d", conversion - 1,
                               overrange, estimates[number], number));
        end else if (conversion > 0 && code !== held) begin
            fail($sformatf("conversion %0d cycle %0d: code moved from %0d to %0d", conversion, cycle, held, code));
        end
    endtask

    // every check sits 1 ns after its edge
    always @(posedge clk) if (rst_n) begin
        edge_count++;
        #1;
        conversion = edge_count / CYCLES;
        cycle = edge_count % CYCLES;
        present = switches();
        check_phases();
        check_dac();
        check_nodes();
        check_code();
        previous = present;
    end

    initial begin
        string path;
        if (!$value$plusargs("cases=%s", path)) path = "tests/cases/logic_decisions.txt";
        read_cases(path);
        rst_n = 1'b1;
        #1 rst_n = 1'b0;
        #59 previous = switches();
        rst_n = 1'b1;
        wait (edge_count == (cases + 1) * CYCLES + 2);
        #5;
        $display("conversions = %0d", cases + 1);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
