module pair(clk, a, b, rst_n, y, q);
  input clk;
  input a;
  input b;
  input rst_n;
  output y;
  output q;
  wire \n[0] ;
  wire nand_out;
  sky130_fd_sc_hd__nand2_1 _1_ (
    .Y(nand_out),
    .B(b),
    .A(a)
  );
  sky130_fd_sc_hd__dfrtp_1 \flop[0] (
    .Q(\n[0] ),
    .RESET_B(rst_n),
    .D(nand_out),
    .CLK(clk)
  );
  assign q = \n[0] ;
  assign y = nand_out;
endmodule
