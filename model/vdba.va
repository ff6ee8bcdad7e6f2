`include "disciplines.vams"
`include "constants.vams"

module vdba(p, n, z, w, cb);
    inout p, n, z, w, cb;
    electrical p, n, z, w, cb;
    electrical drive, follow, slope, closed, open;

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

    // INTEGRATING CAPACITOR AND ITS TRIM
    // Six binary groups of unit plates, 63 in all. A group whose bit is set is switched onto cb, and
    // the switches are scaled with their plates, so every closed plate sees the same Ron C (tsw). An
    // open group's plates end on its bottom node, which carries cbu a unit and cbg a group to ground
    // and a keeper of gk to cb.
    parameter integer code = 32 from [0:63];        // trim[5:0]
    parameter real cfix = 6.67e-12 from (0:inf);    // fixed part, z to cb
    parameter real cu = 0.105e-12 from (0:inf);     // unit plate
    parameter real tsw = 0 from [0:inf);            // Ron C of a closed group's switch, s
    parameter real cbu = 0 from [0:inf);            // open bottom node capacitance to ground, per unit
    parameter real cbg = 0;                         // and per group
    parameter real gk = 10e-9 from (0:inf);         // keeper conductance of an open group, bottom node to cb

    real wg, wb;
    real c_closed, c_open, c_bottom;
    integer groups_open;

    analog begin
        wg = `M_TWO_PI * fg;
        wb = `M_TWO_PI * fb;

        // C(code) = cfix + cu code onto cb; the rest of the units and their bottom nodes hang open on z.
        // The parentheses are needed: OpenVAF reads code / 2 % 2 as code / (2 % 2).
        groups_open = 6 - (code % 2 + (code / 2) % 2 + (code / 4) % 2 + (code / 8) % 2 + (code / 16) % 2 + code / 32);
        c_closed = cu * code;
        c_open = cu * (63 - code);
        c_bottom = cbu * (63 - code) + cbg * groups_open;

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
        // The closed plates reach cb through their switches, the open ones through their bottom node.
        // With no plates on a side its node is held by one group's resistance, which then carries nothing.
        I(z, cb) <+ cfix * ddt(V(z, cb));
        I(z, closed) <+ c_closed * ddt(V(z, closed));
        V(closed, cb) <+ tsw / (cu * max(code, 1)) * I(closed, cb);
        I(z, open) <+ c_open * ddt(V(z, open));
        I(open) <+ c_bottom * ddt(V(open));
        I(open, cb) <+ gk * max(groups_open, 1) * V(open, cb);
    end
endmodule
