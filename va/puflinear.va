`include "disciplines.vams"
`include "constants.vams"

module puflinear_va(vdd, vss, inp, inm, vref, out, hi_on, lo_off, chop);
    inout vdd, vss, inp, inm, vref, out, hi_on, lo_off, chop;
    electrical vdd, vss, inp, inm, vref, out, hi_on, lo_off, chop;
    electrical p; // pole state, y after the pole

    // RANGE 0
    parameter real a0 = 2.5;                        // V/V, Gm times Rt
    parameter real vos0 = 0.0;                      // V, input-referred offset
    parameter real c30 = 0.0;                       // 1/V^2, cubic compression
    parameter real fp0 = 2.0e6 from (0:inf);        // Hz, channel pole

    // RANGE 1
    parameter real a1 = 10.0;
    parameter real vos1 = 0.0;
    parameter real c31 = 0.0;
    parameter real fp1 = 1.4e6 from (0:inf);

    parameter real rout = 10.0 from (0:inf);        // Ohm, drives the 5 pF load

    real s, a, vos, c3, fp, u, y;

    analog begin
        // RANGE SELECTION
        // s moves smoothly from 0 to 1 as hi_on crosses half the supply (over
        // about 50 mV), so the solver never sees a step. lo_off is left out
        // because the core keeps the range-1 pair closed whenever hi_on is
        // high, which gives the range-1 gain. Both pairs are closed only in
        // the make-before-break overlap of two clock periods, where the true
        // gain is about 9.3 while the model stays at a1. chop is ignored,
        // since the model gives the chopped channel's mean.
        s = 0.5 * (1.0 + tanh((V(hi_on, vss) - 0.5 * V(vdd, vss)) / 25.0e-3));
        a = (1.0 - s) * a0 + s * a1;
        vos = (1.0 - s) * vos0 + s * vos1;
        c3 = (1.0 - s) * c30 + s * c31;
        fp = (1.0 - s) * fp0 + s * fp1;

        // STATIC TRANSFER
        u = V(inp, inm) + vos;
        y = a * (u - c3 * u * u * u);

        // ONE POLE
        // The pole node carries a voltage across a unit conductance and a
        // capacitance of 1/(2 pi fp).
        I(p) <+ V(p) - y;
        I(p) <+ ddt(V(p)) / (2.0 * `M_PI * fp);

        // OUTPUT
        // vref is sensed only, so the output current comes from ground.
        I(out) <+ (V(out) - V(vref) - V(p)) / rout;
    end
endmodule
