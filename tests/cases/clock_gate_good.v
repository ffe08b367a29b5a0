module sequencer (clk, en, ready);
  input clk;
  input en;
  output ready;
  wire gclk;
  wire clknet_0_gclk;
  sky130_fd_sc_hd__and2_1 _45_ (.A(clk), .B(en), .X(gclk));
  sky130_fd_sc_hd__clkbuf_4 clkbuf_0_gclk (.A(gclk), .X(clknet_0_gclk));
  sky130_fd_sc_hd__dfrtp_1 ready_reg (.CLK(clknet_0_gclk), .D(en), .RESET_B(en), .Q(ready));
endmodule
