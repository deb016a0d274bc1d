`timescale 1ns / 1ps

// latch-based clock gate: enable is taken while clk is low, so gated carries whole pulses only
module biera_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 gate (.CLK(clk), .GATE(enable), .GCLK(gated));
`else
    logic open;
    always_latch
        if (!clk) open = enable;
    assign gated = clk && open;
`endif

endmodule
