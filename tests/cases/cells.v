module order(p, r, s, t);
  input p;
  input r;
  input s;
  output t;
  wire w;
  cell_nand u1 (.A(p), .B(r), .Y(w));
  cell_flop u2 (.CLK(s), .D(w), .RESET_B(p), .Q(t), .Q_N());
endmodule
