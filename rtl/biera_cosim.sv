`timescale 1ns / 1ps

// d_cosim wrapper for ngspice: the first listed node is the most significant bit
// ivlng garbles ports wider than 32 bits, so the outputs are split in three
module biera_cosim (
    input  logic [10:0] din,
    output logic [25:0] dout0,
    output logic [25:0] dout1,
    output logic [28:0] dout2
);

    logic clk, rst_n;
    logic [6:0] cmp;
    logic a_vin, a_top, a_amp, a_cfr, a_out, a_park, a_xv;
    logic [6:0] a_hi, a_lo;
    logic b_top, b_amp, b_cfr, b_out, b_park, b_xv;
    logic [6:0] b_hi, b_lo;
    logic amp_rst, out_short, cm_share, cm_charge;
    logic mux_in, mux_out, c_gate, c_sig, c_tap, strobe;
    logic lp, en, amp_pd, lad_pd;
    logic [9:0] code;
    logic code_valid, overrange;
    logic [15:0] estimate;

    assign {clk, rst_n, cmp[0], cmp[1], cmp[2], cmp[3], cmp[4], cmp[5], cmp[6], lp, en} = din;

    assign dout0 = {
        a_vin, a_top, a_amp, a_cfr, a_out, a_park, a_xv, a_hi[0], a_hi[1], a_hi[2], a_hi[3], a_hi[4],
        a_hi[5], a_hi[6], a_lo[0], a_lo[1], a_lo[2], a_lo[3], a_lo[4], a_lo[5], a_lo[6], b_top, b_amp, b_cfr,
        b_out, b_park
    };

    assign dout1 = {
        b_xv, b_hi[0], b_hi[1], b_hi[2], b_hi[3], b_hi[4], b_hi[5], b_hi[6], b_lo[0], b_lo[1], b_lo[2],
        b_lo[3], b_lo[4], b_lo[5], b_lo[6], amp_rst, out_short, cm_share, cm_charge, mux_in, mux_out, c_gate,
        c_sig, c_tap, strobe, code[0]
    };

    assign dout2 = {
        code[1], code[2], code[3], code[4], code[5], code[6], code[7], code[8], code[9], code_valid, overrange,
        estimate[0], estimate[1], estimate[2], estimate[3], estimate[4], estimate[5], estimate[6],
        estimate[7], estimate[8], estimate[9], estimate[10], estimate[11], estimate[12], estimate[13],
        estimate[14], estimate[15], amp_pd, lad_pd
    };

    biera_ctrl ctrl (
        .clk(clk),
        .rst_n(rst_n),
        .cmp(cmp),
        .lp(lp),
        .en(en),
        .a_vin(a_vin),
        .a_top(a_top),
        .a_amp(a_amp),
        .a_cfr(a_cfr),
        .a_out(a_out),
        .a_park(a_park),
        .a_xv(a_xv),
        .a_hi(a_hi),
        .a_lo(a_lo),
        .b_top(b_top),
        .b_amp(b_amp),
        .b_cfr(b_cfr),
        .b_out(b_out),
        .b_park(b_park),
        .b_xv(b_xv),
        .b_hi(b_hi),
        .b_lo(b_lo),
        .amp_rst(amp_rst),
        .out_short(out_short),
        .cm_share(cm_share),
        .cm_charge(cm_charge),
        .mux_in(mux_in),
        .mux_out(mux_out),
        .c_gate(c_gate),
        .c_sig(c_sig),
        .c_tap(c_tap),
        .strobe(strobe),
        .amp_pd(amp_pd),
        .lad_pd(lad_pd),
        .code(code),
        .code_valid(code_valid),
        .overrange(overrange),
        .estimate(estimate)
    );

    function automatic int fired(input logic [6:0] bits);
        fired = 0;
        for (int k = 0; k < 7; k++)
            fired += bits[k];
    endfunction

    // readout for the convert bench's post script, with the four decisions that formed the code;
    // they hold until cycle 54 of the next conversion, so they still belong to this code
    always @(posedge clk)
        if (code_valid)
            $display("biera_code %0d %0d %0t %0d %0d %0d %0d %0d", code, $signed(estimate), $time, overrange,
                     fired(ctrl.d1), fired(ctrl.d2), fired(ctrl.d3), fired(ctrl.d4));

endmodule
