// one inverter under the sequencer's name, for the power reading's known-answer test
module biera_ctrl (clk, a, y);
  input clk;
  input a;
  output y;
  sky130_fd_sc_hd__inv_1 u (.A(a), .Y(y));
endmodule
