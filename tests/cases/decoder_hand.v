// Gate netlist of the hand-instanced decoder, with pins listed out of the kit's SPICE order.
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
  wire en_n;

  (* src = "hand" *)
  sg13g2_and2_1 u_sel1 (.B(mode0), .A(en), .X(sel1));
  sg13g2_nand2_1 u_sel1_n (.A(en), .B(mode0), .Y(sel1_n));
  /* node 2 */
  sg13g2_inv_1 u_en_n (.Y(en_n), .A(en));
  sg13g2_nor3_1 u_sel2 (
    .C(mode1),
    .B(mode0),
    .A(en_n),
    .Y(sel2)
  );
  sg13g2_or3_1 u_sel2_n (.A(en_n), .B(mode0), .C(mode1), .X(sel2_n));
  sg13g2_and2_1 u_sel3 (.A(en), .B(mode1), .X(sel3));
  sg13g2_nand2_1 u_sel3_n (.A(en), .B(mode1), .Y(sel3_n));
  sg13g2_and2_1 u_rng (.A(en), .B(range), .X(rng));
  sg13g2_nand2_1 u_rng_n (.A(en), .B(range), .Y(rng_n));
endmodule
