`include "disciplines.vams"

module tgate(a, b, on);
    inout a, b;
    input on;
    electrical a, b, on;

    parameter real ron = 500 from (0:inf);
    parameter real roff = 1e12 from (0:inf);
    parameter real vth = 0.6;                       // control level halfway between open and closed
    parameter real vslope = 0.02 from (0:inf);

    real closed;

    analog begin
        closed = 0.5 * (1 + tanh((V(on) - vth) / vslope));
        I(a, b) <+ V(a, b) * (closed / ron + (1 - closed) / roff);
    end
endmodule
