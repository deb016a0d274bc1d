`timescale 1ns / 1ps

module tb_reset;

    localparam int CYCLES = 100;
    localparam int HOLD = 3;
    localparam int GAP = 900;

    logic clk = 1'b0;
    logic rst_n;
    logic [6:0] cmp = 7'b0001111;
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

    wire [80:0] outputs = {
        a_vin, a_top, a_amp, a_cfr, a_out, a_park, a_xv, a_hi, a_lo,
        b_top, b_amp, b_cfr, b_out, b_park, b_xv, b_hi, b_lo,
        amp_rst, out_short, cm_share, cm_charge,
        mux_in, mux_out, c_gate, c_sig, c_tap, strobe, amp_pd, lad_pd,
        code, code_valid, overrange, estimate
    };

    string ports [33] = '{
        "a_vin", "a_top", "a_amp", "a_cfr", "a_out", "a_park", "a_xv", "a_hi", "a_lo",
        "b_top", "b_amp", "b_cfr", "b_out", "b_park", "b_xv", "b_hi", "b_lo",
        "amp_rst", "out_short", "cm_share", "cm_charge",
        "mux_in", "mux_out", "c_gate", "c_sig", "c_tap", "strobe", "amp_pd", "lad_pd",
        "code", "code_valid", "overrange", "estimate"
    };
    int widths [33] = '{
        1, 1, 1, 1, 1, 1, 1, 7, 7,
        1, 1, 1, 1, 1, 1, 7, 7,
        1, 1, 1, 1,
        1, 1, 1, 1, 1, 1, 1, 1,
        10, 1, 1, 16
    };

    function automatic string bit_name(int index);
        int low;
        low = $bits(outputs);
        for (int port = 0; port < 33; port++) begin
            low -= widths[port];
            // a string ternary trips icarus, so the two names are returned apart
            if (index >= low && widths[port] == 1) return ports[port];
            if (index >= low) return $sformatf("%s[%0d]", ports[port], index - low);
        end
        return "?";
    endfunction

    int unknown_outputs = 0;
    int reset_failures = 0;
    bit checking = 1'b0;

    // edges since the last release, and the first strobe, code_valid and power-down seen after it
    int since = -1;
    int first_strobe, first_valid, first_power_down;
    string last_reset = "start";

    // where the segment after the last release should pulse code_valid and first power down, -1 for never
    int expected_valid = 2 * CYCLES;
    int expected_power_down = -1;

    // a thermometer decision of fixed-seed random level, 10 ns after every strobe edge
    int seed = 7;
    always @(posedge clk) begin
        #10;
        if (strobe === 1'b1) cmp = 7'((1 << ($urandom(seed) % 8)) - 1);
    end

    // every output bit at every edge from the first reset on, 1 ns after the edge
    always @(posedge clk) if (checking) begin
        #1;
        for (int index = 0; index < $bits(outputs); index++)
            if ($isunknown(outputs[index])) begin
                unknown_outputs++;
                $display("UNKNOWN at %0.0f ns: %s is %b", $realtime, bit_name(index), outputs[index]);
            end
        if (rst_n === 1'b1) begin
            since++;
            if (strobe === 1'b1 && first_strobe < 0) first_strobe = since;
            if (code_valid === 1'b1 && first_valid < 0) first_valid = since;
            if ((amp_pd === 1'b1 || lad_pd === 1'b1) && first_power_down < 0) first_power_down = since;
        end
    end

    // the sequence restarts at cycle 0, so the first strobe comes at cycle 53 and the first code
    // after the warm-up conversion, at cycle 0 of the third conversion. lp and en act only from the
    // end of the first conversion, so a power-down comes no earlier than its edge 100
    task automatic check_restart();
        if (first_strobe != 53) begin
            reset_failures++;
            $display("FAIL after the reset at %s: first strobe at edge %0d, expected 53",
                     last_reset, first_strobe);
        end
        if (first_valid != expected_valid) begin
            reset_failures++;
            $display("FAIL after the reset at %s: first code_valid at edge %0d, expected %0d",
                     last_reset, first_valid, expected_valid);
        end
        if (first_power_down != expected_power_down) begin
            reset_failures++;
            $display("FAIL after the reset at %s: first power-down at edge %0d, expected %0d",
                     last_reset, first_power_down, expected_power_down);
        end
    endtask

    // assert 10 ns after the given edge since the last release, and release into lp and en as given
    task automatic reset_after(int edge_number, string name, logic lp_level, logic en_level, int valid,
                               int power_down);
        wait (since == edge_number);
        #9 rst_n = 1'b0;
        check_restart();
        last_reset = name;
        lp = lp_level;
        en = en_level;
        repeat (HOLD) @(posedge clk);
        #10 rst_n = 1'b1;
        since = -1;
        first_strobe = -1;
        first_valid = -1;
        first_power_down = -1;
        expected_valid = valid;
        expected_power_down = power_down;
    endtask

    // assert 10 ns after the edge that starts the given cycle of the restarted sequence
    task automatic reset_at(int cycle, string name);
        reset_after(2 * CYCLES + cycle, name, 1'b0, 1'b1, 2 * CYCLES, -1);
    endtask

    task automatic pins_after(int edge_number, logic lp_level, logic en_level);
        wait (since == edge_number);
        #9;
        lp = lp_level;
        en = en_level;
    endtask

    initial begin
        #1 rst_n = 1'b0;
        checking = 1'b1;
        repeat (HOLD) @(posedge clk);
        #10 rst_n = 1'b1;
        first_strobe = -1;
        first_valid = -1;
        first_power_down = -1;
        reset_at(60, "cycle 60");
        reset_at(85, "cycle 85");
        reset_at(99, "cycle 99");
        reset_at(0, "cycle 0");

        // lp high through the release: a plain first conversion, then a gap before each later one
        reset_after(2 * CYCLES + 50, "cycle 50 into lp", 1'b1, 1'b1, 2 * CYCLES + GAP, CYCLES);
        reset_after(2 * CYCLES + GAP + GAP / 2, "an lp gap", 1'b1, 1'b1, 2 * CYCLES + GAP, CYCLES);

        // released at 200 kS/s, then en falls and lp rises after the first code, and off wins
        reset_after(2 * (CYCLES + GAP) + 60, "cycle 60 of an lp conversion", 1'b0, 1'b1, 2 * CYCLES,
                    2 * CYCLES);
        pins_after(150, 1'b1, 1'b0);

        // en low through the release: a plain first conversion, then off until en rises at edge 300.
        // two synchroniser edges and one more pass before the warm-up conversion, and a gap follows it
        reset_after(2 * CYCLES + 200, "off in lp", 1'b1, 1'b0, 300 + 3 + 2 * CYCLES + GAP, CYCLES);
        pins_after(300, 1'b1, 1'b1);
        wait (since == 300 + 3 + 2 * CYCLES + GAP + 50);
        check_restart();

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("reset_failures = %0d", reset_failures);
        $finish;
    end

endmodule
