module sequencer (clk, en, ready);
  input clk;
  input en;
  output ready;
  wire gclk_n;
  sky130_fd_sc_hd__nand2_1 _45_ (.A(clk), .B(en), .Y(gclk_n));
  sky130_fd_sc_hd__dfrtn_1 ready_reg (.CLK_N(gclk_n), .D(en), .RESET_B(en), .Q(ready));
endmodule
