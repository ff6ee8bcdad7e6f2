// Routed gate netlist of a hand-instanced decoder, in the form that the flow writes with every instance:
// bus ports, pins out of the kit's SPICE order, an antenna diode, a tie cell, and fill and decap cells.
module decoder (en,
    mode0,
    mode1,
    range,
    rng,
    rng_n,
    sel1,
    sel1_n,
    sel2,
    sel2_n,
    sel3,
    sel3_n,
    t,
    t_n,
    trim);
 input en;
 input mode0;
 input mode1;
 input range;
 output rng;
 output rng_n;
 output sel1;
 output sel1_n;
 output sel2;
 output sel2_n;
 output sel3;
 output sel3_n;
 output [5:0] t;
 output [5:0] t_n;
 input [5:0] trim;

 wire en_b;
 wire en_n;
 wire hi;

 sg13g2_buf_1 input1 (.X(en_b), .A(en));
 sg13g2_antennanp ANTENNA_1 (.A(en));
 (* src = "hand" *)
 sg13g2_and2_1 u_sel1 (.B(mode0), .A(en_b), .X(sel1));
 sg13g2_nand2_1 u_sel1_n (.A(en_b), .B(mode0), .Y(sel1_n));
 /* node 2 */
 sg13g2_inv_1 u_en_n (.Y(en_n), .A(en_b));
 sg13g2_nor3_1 u_sel2 (
    .C(mode1),
    .B(mode0),
    .A(en_n),
    .Y(sel2)
 );
 sg13g2_or3_1 u_sel2_n (.A(en_n), .B(mode0), .C(mode1), .X(sel2_n));
 sg13g2_and2_1 u_sel3 (.A(en_b), .B(mode1), .X(sel3));
 sg13g2_nand2_1 u_sel3_n (.A(en_b), .B(mode1), .Y(sel3_n));
 sg13g2_and2_1 u_rng (.A(en_b), .B(range), .X(rng));
 sg13g2_nand2_1 u_rng_n (.A(en_b), .B(range), .Y(rng_n));
 // trim: the default code 32 while muted
 sg13g2_tiehi u_hi (.L_HI(hi));
 sg13g2_mux2_1 u_t5 (.S(en_b), .A1(trim[5]), .A0(hi), .X(t[5]));
 sg13g2_and2_1 u_t4 (.B(trim[4]), .A(en_b), .X(t[4]));
 sg13g2_and2_1 u_t3 (.B(trim[3]), .A(en_b), .X(t[3]));
 sg13g2_and2_1 u_t2 (.B(trim[2]), .A(en_b), .X(t[2]));
 sg13g2_and2_1 u_t1 (.B(trim[1]), .A(en_b), .X(t[1]));
 sg13g2_and2_1 u_t0 (.B(trim[0]), .A(en_b), .X(t[0]));
 sg13g2_inv_1 u_t5_n (.Y(t_n[5]), .A(t[5]));
 sg13g2_inv_1 u_t4_n (.Y(t_n[4]), .A(t[4]));
 sg13g2_inv_1 u_t3_n (.Y(t_n[3]), .A(t[3]));
 sg13g2_inv_1 u_t2_n (.Y(t_n[2]), .A(t[2]));
 sg13g2_inv_1 u_t1_n (.Y(t_n[1]), .A(t[1]));
 sg13g2_inv_1 u_t0_n (.Y(t_n[0]), .A(t[0]));
 sg13g2_fill_1 FILLER_0_0 ();
 sg13g2_decap_8 FILLER_0_1 ();
 sg13g2_decap_8 FILLER_0_9 ();
 sg13g2_fill_2 FILLER_1_0 ();
 sg13g2_decap_4 FILLER_1_2 ();
endmodule
