`include "disciplines.vams"
`include "constants.vams"

module puflinear_va(inp, inm, vref, out);
    inout inp, inm, vref, out;
    electrical inp, inm, vref, out;
    electrical p; // pole state, y after the pole

    parameter real a = 2.5;                         // V/V, Gm times Rt
    parameter real vos = 0.0;                       // V, input-referred offset
    parameter real c3 = 0.0;                        // 1/V^2, cubic compression
    parameter real fp = 1.5e6 from (0:inf);         // Hz, closed-loop pole
    parameter real rout = 10.0 from (0:inf);        // Ohm, drives the 5 pF load

    real u, y;

    analog begin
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
