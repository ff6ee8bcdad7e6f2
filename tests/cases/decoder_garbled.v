// A decoder netlist cut off in the middle of an instance.
module decoder(mode0, mode1, range, en, sel1, sel1_n, sel2, sel2_n, sel3, sel3_n, rng, rng_n);
  input mode0;
  input mode1;
  input range;
  input en;
  output sel1;
  output sel1_n;
  output sel2;
  output sel2_n;
  output sel3;
  output sel3_n;
  output rng;
  output rng_n;
  sg13g2_and2_1 u_sel1 (.A(en), .B(mode0), .X(sel1));
  sg13g2_nand2_1 u_sel1_n (.A(en), .B(mode0) .Y(sel1_n));
  sg13g2_and2_1 u_sel2 (.A(en),
endmodule
