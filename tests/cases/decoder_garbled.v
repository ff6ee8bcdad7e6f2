// A routed decoder netlist cut off in the middle of an instance, with a comma lost before it.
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

 sg13g2_buf_1 input1 (.X(en_b), .A(en));
 sg13g2_and2_1 u_sel1 (.A(en_b), .B(mode0), .X(sel1));
 sg13g2_nand2_1 u_sel1_n (.A(en_b), .B(mode0) .Y(sel1_n));
 sg13g2_and2_1 u_t4 (.B(trim[4]),
 sg13g2_fill_1 FILLER_0_0 ();
endmodule
