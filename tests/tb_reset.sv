`timescale 1ns / 1ps

module tb_reset;

    localparam int CYCLES = 100;
    localparam int HOLD = 3;

    logic clk = 1'b0;
    logic rst_n;
    logic [6:0] cmp = 7'b0001111;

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

    wire [78:0] outputs = {
        a_vin, a_top, a_amp, a_cfr, a_out, a_park, a_xv, a_hi, a_lo,
        b_top, b_amp, b_cfr, b_out, b_park, b_xv, b_hi, b_lo,
        amp_rst, out_short, cm_share, cm_charge,
        mux_in, mux_out, c_gate, c_sig, c_tap, strobe,
        code, code_valid, overrange, estimate
    };

    string ports [31] = '{
        "a_vin", "a_top", "a_amp", "a_cfr", "a_out", "a_park", "a_xv", "a_hi", "a_lo",
        "b_top", "b_amp", "b_cfr", "b_out", "b_park", "b_xv", "b_hi", "b_lo",
        "amp_rst", "out_short", "cm_share", "cm_charge",
        "mux_in", "mux_out", "c_gate", "c_sig", "c_tap", "strobe",
        "code", "code_valid", "overrange", "estimate"
    };
    int widths [31] = '{
        1, 1, 1, 1, 1, 1, 1, 7, 7,
        1, 1, 1, 1, 1, 1, 7, 7,
        1, 1, 1, 1,
        1, 1, 1, 1, 1, 1,
        10, 1, 1, 16
    };

    function automatic string bit_name(int index);
        int low;
        low = $bits(outputs);
        for (int port = 0; port < 31; port++) begin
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

    // edges since the last release, and the first strobe and code_valid seen after it
    int since = -1;
    int first_strobe, first_valid;
    string last_reset = "start";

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
        end
    end

    // the sequence restarts at cycle 0, so the first strobe comes at cycle 53 and the first code
    // after the warm-up conversion, at cycle 0 of the third conversion
    task automatic check_restart();
        if (first_strobe != 53) begin
            reset_failures++;
            $display("FAIL after the reset at %s: first strobe at edge %0d, expected 53",
                     last_reset, first_strobe);
        end
        if (first_valid != 2 * CYCLES) begin
            reset_failures++;
            $display("FAIL after the reset at %s: first code_valid at edge %0d, expected %0d",
                     last_reset, first_valid, 2 * CYCLES);
        end
    endtask

    // assert 10 ns after the edge that starts the given cycle of the restarted sequence
    task automatic reset_at(int cycle, string name);
        wait (since == 2 * CYCLES + cycle);
        #9 rst_n = 1'b0;
        check_restart();
        last_reset = name;
        repeat (HOLD) @(posedge clk);
        #10 rst_n = 1'b1;
        since = -1;
        first_strobe = -1;
        first_valid = -1;
    endtask

    initial begin
        #1 rst_n = 1'b0;
        checking = 1'b1;
        repeat (HOLD) @(posedge clk);
        #10 rst_n = 1'b1;
        first_strobe = -1;
        first_valid = -1;
        reset_at(60, "cycle 60");
        reset_at(85, "cycle 85");
        reset_at(99, "cycle 99");
        reset_at(0, "cycle 0");
        wait (since == 2 * CYCLES + 50);
        check_restart();
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("reset_failures = %0d", reset_failures);
        $finish;
    end

endmodule
