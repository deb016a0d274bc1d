`timescale 1ns / 1ps

module tb_biera_ctrl;

    localparam int MAX_DECISIONS = 256;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic [6:0] cmp = '0;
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

    logic [6:0] decisions [MAX_DECISIONS];
    int count;
    int next_decision = 0;
    int conversions;

    always #25 clk = ~clk;

    initial begin
        if (!$value$plusargs("count=%d", count)) $fatal(1, "no +count");
        $readmemb("decisions.mem", decisions, 0, count - 1);
        conversions = count / 4 + 2;
        #60 rst_n = 1'b1;
        repeat (conversions * 100) @(posedge clk);
        $finish;
    end

    // one line a cycle, read after the outputs have moved
    always @(posedge clk) if (rst_n) begin
        #1;
        $display("phase %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b",
                 a_vin, a_top, a_amp, a_cfr, a_out, a_park, a_xv, a_hi, a_lo,
                 b_top, b_amp, b_cfr, b_out, b_park, b_xv, b_hi, b_lo,
                 amp_rst, out_short, cm_share, cm_charge,
                 mux_in, mux_out, c_gate, c_sig, c_tap, strobe, code_valid, overrange, code, estimate,
                 amp_pd, lad_pd);
        if (strobe) begin
            cmp = next_decision < count ? decisions[next_decision] : 7'b0001111;
            next_decision++;
        end
    end

endmodule
