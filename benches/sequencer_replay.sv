`timescale 1ns / 1ps

// the routed sequencer replays the decisions of a converter run, with the convert deck's clock and
// reset, and dumps its activity over the window in which the deck averages the analog power
module sequencer_replay;

    localparam real PERIOD = 50.0;
    localparam real RELEASE = 990.0;
    localparam int MAX_DECISIONS = 4096;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic [6:0] cmp = '0;
    logic lp = 1'b0;
    logic en = 1'b1;

    wire a_vin, a_top, a_amp, a_cfr, a_out, a_park, a_xv;
    wire [6:0] a_hi, a_lo;
    wire b_top, b_amp, b_cfr, b_out, b_park, b_xv;
    wire [6:0] b_hi, b_lo;
    wire amp_rst, out_short, cm_share, cm_charge;
    wire mux_in, mux_out, c_gate, c_sig, c_tap, strobe;
    wire amp_pd, lad_pd;
    wire [9:0] code;
    wire code_valid, overrange;
    wire [15:0] estimate;

    biera_ctrl dut (.*);

    // rising edges at 25 + 50 k ns, so that the first after the release of reset is at 1025 ns
    always #(PERIOD / 2) clk = ~clk;

    initial #(RELEASE) rst_n = 1'b1;

    // fired comparators of each strobe, four a conversion from the warm-up on
    int ones [MAX_DECISIONS];
    int decisions = 0;
    int strobes = 0;
    real window_start, window_ns;

    initial begin
        int file, count;
        string path;
        if (!$value$plusargs("decisions=%s", path) || !$value$plusargs("window_start=%f", window_start)
                || !$value$plusargs("window=%f", window_ns)) begin
            $display("replay: +decisions, +window_start and +window must be given");
            $finish;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("replay: no file %s", path);
            $finish;
        end
        while (decisions < MAX_DECISIONS && $fscanf(file, "%d", count) == 1) begin
            ones[decisions] = count;
            decisions++;
        end
        $fclose(file);

        #(window_start) $dumpfile("replay.vcd");
        $dumpvars(0, dut);
        #(window_ns) $display("replay: window ends after %0d strobes", strobes);
        $finish;
    end

    // the latches resolve within a few ns of the strobe and hold until the next one
    always @(posedge strobe) begin
        #2;
        if (strobes >= decisions) begin
            $display("replay: strobe %0d has no decision", strobes);
            $finish;
        end
        cmp = 7'((1 << ones[strobes]) - 1);
        strobes++;
    end

    always @(negedge clk)
        if (code_valid)
            $display("replay_code %0d %0t", code, $time);

endmodule
