module sequencer (clk, en, ready);
  input clk;
  input en;
  output ready;
  wire net1;
  wire gclk;
  sky130_fd_sc_hd__clkbuf_4 clkbuf_0_clk (.A(clk), .X(net1));
  sky130_fd_sc_hd__and2_1 _45_ (.A(net1), .B(en), .X(gclk));
  sky130_fd_sc_hd__dfrtp_1 ready_reg (.CLK(gclk), .D(en), .RESET_B(en), .Q(ready));
endmodule
