module ctrl_top (CLK, GCLK_F);
  input CLK;
  output GCLK_F;
  sky130_fd_sc_hd__buf_1 stage (.A(CLK) .X(GCLK_F));
endmodule
