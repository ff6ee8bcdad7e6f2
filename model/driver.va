`include "disciplines.vams"

module driver(in, out);
    inout in, out;
    electrical in, out;

    parameter real gain = 0.995 from (0:inf);
    parameter real voff = 0;
    parameter real rout = 20 from (0:inf);          // output resistance, ohm
    parameter real lout = 1e-6 from [0:inf);        // inductive part of a feedback buffer's Zout, H
    parameter real cin = 0 from [0:inf);

    analog begin
        I(in) <+ cin * ddt(V(in));
        V(out) <+ voff + gain * V(in) + rout * I(out) + lout * ddt(I(out));
    end
endmodule
