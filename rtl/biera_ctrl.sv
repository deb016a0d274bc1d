`timescale 1ns / 1ps

module biera_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [6:0]  cmp,
    input  logic        lp,
    input  logic        en,

    output logic        a_vin,
    output logic        a_top,
    output logic        a_amp,
    output logic        a_cfr,
    output logic        a_out,
    output logic        a_park,
    output logic        a_xv,
    output logic [6:0]  a_hi,
    output logic [6:0]  a_lo,
    output logic        b_top,
    output logic        b_amp,
    output logic        b_cfr,
    output logic        b_out,
    output logic        b_park,
    output logic        b_xv,
    output logic [6:0]  b_hi,
    output logic [6:0]  b_lo,
    output logic        amp_rst,
    output logic        out_short,
    output logic        cm_share,
    output logic        cm_charge,
    output logic        mux_in,
    output logic        mux_out,
    output logic        c_gate,
    output logic        c_sig,
    output logic        c_tap,
    output logic        strobe,
    output logic        amp_pd,
    output logic        lad_pd,

    output logic [9:0]  code,
    output logic        code_valid,
    output logic        overrange,
    output logic [15:0] estimate
);

    localparam int CYCLES = 100;
    // idle cycles after each conversion at 20 kS/s, so that a frame is 1000 cycles of the 20 MHz clock
    localparam int GAP = 900;
    // a woken ladder joins this many cycles into the track, 12 cycles ahead of the first tap phase
    localparam int LADDER_WAKE = 40;

    // step weights, round(2^14 * 0.125 / 5.70^(k-1))
    localparam logic signed [15:0] K1 = 16'sd2048;
    localparam logic signed [15:0] K2 = 16'sd359;
    localparam logic signed [15:0] K3 = 16'sd63;
    localparam logic signed [15:0] K4 = 16'sd11;

    logic [6:0] cycle, next;
    logic [6:0] d1, d2, d3, d4;
    logic       sampled, warm;

    // lp and en come from the host, so each passes two flip-flops. after reset they read as
    // 200 kS/s and enabled, so that a host that ties them gets the sequence of the plain converter
    logic [1:0] lp_sync, en_sync;
    logic       lp_s, en_s;
    assign lp_s = lp_sync[1];
    assign en_s = en_sync[1];

    // between conversions the sequencer idles with the counter at 0, the track's first cycle:
    // gap counts the idle cycles left in a 20 kS/s frame, off holds while en is low. woke marks a
    // conversion that follows an idle stretch, whose amplifier and ladder wake in its track
    logic [9:0] gap, gap_n;
    logic       off, off_n, woke, woke_n;
    logic       idle, idle_n, ending;
    assign idle = off || (gap != 10'd0);
    assign ending = (cycle == 7'(CYCLES - 1)) && !idle;

    // lp and en are read only where no conversion is in progress: at the edge that ends one, and
    // on every idle cycle
    always_comb begin
        gap_n  = gap;
        off_n  = off;
        woke_n = woke;
        if (ending) begin
            woke_n = 1'b0;
            if (!en_s)
                off_n = 1'b1;
            else if (lp_s)
                gap_n = 10'(GAP);
        end else if (idle) begin
            if (!en_s) begin
                off_n = 1'b1;
                gap_n = 10'd0;
            end else if (off || !lp_s || gap == 10'd1) begin
                off_n  = 1'b0;
                gap_n  = 10'd0;
                woke_n = 1'b1;
            end else
                gap_n = gap - 10'd1;
        end
    end
    assign idle_n = off_n || (gap_n != 10'd0);

    // the counter holds at 0 while idle, so the idle stretch lengthens the track. the hold follows
    // idle rather than idle_n, so that a conversion after an idle stretch still has its own cycle 0
    // and a 20 kS/s frame is GAP + CYCLES cycles
    assign next = (cycle == 7'(CYCLES - 1)) ? 7'd0 : idle ? cycle : cycle + 7'd1;

    function automatic logic during(input logic [6:0] n, input int first, input int last);
        return (int'(n) >= first) && (int'(n) <= last);
    endfunction

    // (2 ones - 7) weight, whatever the order of the fired comparators
    function automatic logic signed [15:0] weighted(input logic [6:0] bits, input logic signed [15:0] weight);
        logic signed [15:0] level;
        level = -16'sd7;
        for (int k = 0; k < 7; k++)
            if (bits[k]) level = level + 16'sd2;
        return level * weight;
    endfunction

    // the sum is at most 7 * 2481 = 17367 in magnitude, so 16 bits hold it
    logic signed [15:0] sum;
    logic signed [15:0] rounded;
    logic signed [15:0] offset_code;
    logic               clamp;
    assign sum = weighted(d1, K1) + weighted(d2, K2) + weighted(d3, K3) + weighted(d4, K4);
    assign rounded = (sum + 16'sd16) >>> 5;
    assign offset_code = rounded + 16'sd512;
    assign clamp = (offset_code < 16'sd0) || (offset_code > 16'sd1023);

    // most registers hold for tens of cycles of a conversion, and for all of an idle stretch, so
    // each group takes its clock through a gate that passes only the edges on which it may change
    logic clk_count, clk_decision, clk_gap, clk_result, clk_dac;
    logic decide, dac_change;
    assign decide = !idle_n && (next == 7'd54 || next == 7'd69 || next == 7'd84 || next == 7'd99);
    // a dac level is loaded where its array joins and cleared where it leaves; the decision that it
    // takes holds from the edge before the join until the next conversion
    assign dac_change = next == 7'd55 || next == 7'd66 || next == 7'd70 || next == 7'd81
                     || next == 7'd85 || next == 7'd96;

    biera_clock_gate gate_count    (.clk(clk), .enable(next != cycle),       .gated(clk_count));
    biera_clock_gate gate_decision (.clk(clk), .enable(decide),              .gated(clk_decision));
    biera_clock_gate gate_gap      (.clk(clk), .enable(ending || idle),      .gated(clk_gap));
    biera_clock_gate gate_result   (.clk(clk), .enable(ending && sampled),   .gated(clk_result));
    biera_clock_gate gate_dac      (.clk(clk), .enable(dac_change),          .gated(clk_dac));

    // sequence counter
    always_ff @(posedge clk_count or negedge rst_n)
        if (!rst_n)
            cycle <= 7'(CYCLES - 1);
        else
            cycle <= next;

    // decisions
    always_ff @(posedge clk_decision or negedge rst_n) begin
        if (!rst_n) begin
            d1 <= '0;
            d2 <= '0;
            d3 <= '0;
            d4 <= '0;
        end else begin
            if (next == 7'd54) d1 <= cmp;
            if (next == 7'd69) d2 <= cmp;
            if (next == 7'd84) d3 <= cmp;
            if (next == 7'd99) d4 <= cmp;
        end
    end

    always_ff @(posedge clk_gap or negedge rst_n)
        if (!rst_n)
            gap <= '0;
        else
            gap <= gap_n;

    // mode and warm-up state
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sampled <= 1'b0;
            warm    <= 1'b0;
            lp_sync <= 2'b00;
            en_sync <= 2'b11;
            off     <= 1'b0;
            woke    <= 1'b0;
        end else begin
            lp_sync <= {lp_sync[0], lp};
            en_sync <= {en_sync[0], en};
            off     <= off_n;
            woke    <= woke_n;
            if (!idle_n && next == 7'd50) sampled <= 1'b1;
            // the cmfb settles over the first conversion, so its code is not flagged valid. a
            // power-down by en lasts as long as the host likes, and the cmfb capacitors lose their
            // charge meanwhile, so the conversion after it is a first conversion again
            if (off_n && !off) begin
                sampled <= 1'b0;
                warm    <= 1'b0;
            end else if (ending && sampled)
                warm <= 1'b1;
        end
    end

    // code rebuild
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            code_valid <= 1'b0;
        else
            code_valid <= ending && warm;

    always_ff @(posedge clk_result or negedge rst_n) begin
        if (!rst_n) begin
            code      <= 10'd512;
            overrange <= 1'b0;
            estimate  <= '0;
        end else begin
            estimate  <= sum;
            overrange <= clamp;
            if (offset_code < 16'sd0)
                code <= 10'd0;
            else if (offset_code > 16'sd1023)
                code <= 10'd1023;
            else
                code <= offset_code[9:0];
        end
    end

    // dac levels of the amplifying array, from the decision just registered
    always_ff @(posedge clk_dac or negedge rst_n) begin
        if (!rst_n)
            {a_hi, a_lo, b_hi, b_lo} <= '0;
        else begin
            a_hi <= during(next, 55, 65) ? d1 : during(next, 85, 95) ? d3 : '0;
            a_lo <= during(next, 55, 65) ? ~d1 : during(next, 85, 95) ? ~d3 : '0;
            b_hi <= during(next, 70, 80) ? d2 : '0;
            b_lo <= during(next, 70, 80) ? ~d2 : '0;
        end
    end

    // switch phases, registered so that every control changes right after its edge. they take a
    // clock edge only where some control changes
    typedef struct packed {
        logic a_vin, a_top, a_amp, a_cfr, a_out, a_park, a_xv, b_top, b_amp, b_cfr, b_out, b_park, b_xv;
        logic amp_rst, out_short, cm_share, cm_charge, mux_in, mux_out, c_gate, c_sig, c_tap, strobe;
        logic amp_pd, lad_pd;
    } phases_t;

    phases_t want, held;
    logic clk_phase;
    biera_clock_gate gate_phase (.clk(clk), .enable(want != held), .gated(clk_phase));

    assign {a_vin, a_top, a_amp, a_cfr, a_out, a_park, a_xv, b_top, b_amp, b_cfr, b_out, b_park, b_xv,
            amp_rst, out_short, cm_share, cm_charge, mux_in, mux_out, c_gate, c_sig, c_tap, strobe,
            amp_pd, lad_pd} = held;

    always_ff @(posedge clk_phase or negedge rst_n)
        if (!rst_n) begin
            held <= '0;
            {held.a_vin, held.a_top, held.a_cfr, held.amp_rst, held.out_short, held.cm_share, held.mux_in} <= '1;
            {held.b_top, held.b_cfr, held.b_park, held.b_xv} <= '1;
        end else
            held <= want;

    // icarus warns on a part-select of next inside always_comb, so the refresh phase is taken outside
    logic [1:0] quarter;
    assign quarter = next[1:0];

    // a_vin, mux_in and c_sig open on the sampling edge with the top plates and comparator gates;
    // their drivers release them a few ns later, so the input need hold only for those ns
    always_comb begin
        want.a_vin  = during(next, 97, 99) || during(next, 0, 49);
        want.a_top  = during(next, 97, 99) || during(next, 0, 49) || during(next, 67, 79);
        want.a_cfr  = during(next, 97, 99) || during(next, 0, 53) || during(next, 67, 83);
        want.a_amp  = during(next, 55, 65) || during(next, 85, 95);
        want.a_out  = during(next, 70, 80);
        want.a_park = during(next, 67, 68);
        want.a_xv   = during(next, 55, 68) || during(next, 85, 95);

        want.b_top  = during(next, 82, 99) || during(next, 0, 64);
        want.b_cfr  = during(next, 82, 99) || during(next, 0, 68);
        want.b_park = during(next, 82, 99) || during(next, 0, 53);
        want.b_xv   = during(next, 70, 99) || during(next, 0, 53);
        // in a 20 kS/s gap b's output and park switches together hold the sleeping amplifier's
        // outputs at vcm. not while en is low: over milliseconds the first stage leaks up until
        // the second stage conducts, and it would then draw milliamperes from vcm
        want.b_out  = during(next, 55, 65) || (idle_n && !off_n);
        want.b_amp  = during(next, 70, 80);

        want.amp_rst = during(next, 97, 99) || during(next, 0, 53);
        // the short closes one cycle after an array leaves the summing node
        want.out_short = during(next, 97, 99) || during(next, 0, 54) || during(next, 67, 69) || during(next, 82, 84);
        // after reset the cmfb capacitors hold no defined charge, so the first track
        // refreshes them every four cycles before the normal gap-only refresh. a residue that
        // rails pulls the shorted outputs and the cmfb gate below ground in the gaps, where the
        // switch junctions take charge off the held plates, so the track after a clamped code
        // refreshes them the same way
        //
        // a woken amplifier comes up with its cmfb capacitors off by up to 0.3 v, because its
        // outputs swing to ground while the bias returns, so a woken conversion refreshes them the
        // same way from its first track cycle
        if ((!sampled || woke_n || (ending ? clamp : overrange)) && during(next, 0, 47)) begin
            want.cm_share  = quarter == 2'd0;
            want.cm_charge = quarter == 2'd2;
        end else begin
            want.cm_share  = during(next, 97, 99) || during(next, 0, 48) || during(next, 52, 53)
                           || during(next, 67, 68) || during(next, 82, 83);
            want.cm_charge = during(next, 55, 65) || during(next, 70, 80) || during(next, 85, 95);
        end

        want.mux_in  = during(next, 97, 99) || during(next, 0, 49);
        want.mux_out = during(next, 52, 95);
        want.c_gate  = during(next, 0, 49) || during(next, 55, 64) || during(next, 70, 79) || during(next, 85, 94);
        want.c_sig   = during(next, 0, 49) || during(next, 55, 65) || during(next, 70, 80) || during(next, 85, 95);
        want.c_tap   = during(next, 52, 53) || during(next, 67, 68) || during(next, 82, 83) || during(next, 97, 98);
        want.strobe  = (next == 7'd53) || (next == 7'd68) || (next == 7'd83) || (next == 7'd98);

        // power-down while idle; a woken conversion starts its amplifier with the track, 2.75 us
        // ahead of the first amplification, and its ladder 12 cycles ahead of the first tap phase
        want.amp_pd = idle_n;
        want.lad_pd = idle_n || (woke_n && int'(next) < LADDER_WAKE);
    end

endmodule
