module sequencer (clk, en, ready);
  input clk;
  input en;
  output ready;
  wire gclk;
  wire wake_clk;
  sky130_fd_sc_hd__and2_1 _45_ (.A(clk), .B(en), .X(gclk));
  sky130_fd_sc_hd__dlclkp_1 wake_gate (.CLK(clk), .GATE(en), .GCLK(wake_clk));
  sky130_fd_sc_hd__dfrtp_1 ready_reg (.CLK(wake_clk), .D(gclk), .RESET_B(en), .Q(ready));
endmodule
