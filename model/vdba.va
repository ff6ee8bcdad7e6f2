`include "disciplines.vams"
`include "constants.vams"

module vdba(p, n, z, w, cb);
    inout p, n, z, w, cb;
    electrical p, n, z, w, cb;
    electrical drive, follow, slope;

    // TRANSCONDUCTOR
    parameter real gm = 145e-6 from (0:inf);        // small-signal gm, A/V
    parameter real imax = 20e-6 from (0:inf);       // z current with the tail fully steered
    parameter real fg = 1e9 from (0:inf);           // mirror pole, Hz
    parameter real kcm = 0;                         // relative gm change per volt of input common mode
    parameter real gz = 1e-6 from [0:inf);          // z node conductance, 1/Rz
    parameter real cz = 0.1e-12 from [0:inf);       // z node capacitance besides c
    parameter real cin_p = 0 from [0:inf);
    parameter real cin_n = 0 from [0:inf);
    parameter real vref = 0.6;                      // z level at which gz draws no current

    // BUFFER Z TO W
    parameter real a = 0.995 from (0:inf);
    parameter real fb = 200e6 from (0:inf);         // natural frequency of the pole pair, Hz
    parameter real qb = 0.5 from (0:inf);           // 0.5 or less is two real poles
    parameter real rw = 1 from (0:inf);

    // INTEGRATING CAPACITOR
    parameter real c = 10e-12 from (0:inf);

    real wg, wb;

    analog begin
        wg = `M_TWO_PI * fg;
        wb = `M_TWO_PI * fb;

        // OTA
        I(drive) <+ V(drive) - V(p, n) + ddt(V(drive)) / wg;
        I(z) <+ -imax * tanh(gm * V(drive) / imax) * (1 + kcm * ((V(p) + V(n)) / 2 - vref));
        I(z) <+ gz * (V(z) - vref) + cz * ddt(V(z));
        I(p) <+ cin_p * ddt(V(p));
        I(n) <+ cin_n * ddt(V(n));

        // BUFFER
        // The internal nodes carry unit-conductance equations, so that their voltages are the
        // states of follow'' / wb^2 + follow' / (wb qb) + follow = vref + a (V(z) - vref).
        I(follow) <+ ddt(V(follow)) / wb - V(slope);
        I(slope) <+ ddt(V(slope)) / wb + V(slope) / qb + V(follow) - vref - a * (V(z) - vref);
        I(w) <+ (V(w) - V(follow)) / rw;

        // CAPACITOR
        I(z, cb) <+ c * ddt(V(z, cb));
    end
endmodule
