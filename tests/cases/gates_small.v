module small (clk, en, q);
  input clk;
  input en;
  output q;
  wire gclk;
  wire \count[0] ;
  sky130_fd_sc_hd__and2_1 clock_gate (.A(clk), .B(en), .X(gclk));
  sky130_fd_sc_hd__dfrtp_1 \count_reg[0] (.CLK(gclk), .D(q), .RESET_B(en), .Q(\count[0] ));
  sky130_fd_sc_hd__clkinv_1 output_inverter (.A(\count[0] ), .Y(q));
endmodule
