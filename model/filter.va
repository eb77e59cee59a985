// Durix loop filter with the HOLD clamp

`include "constants.vams"
`include "disciplines.vams"

module durix_filter(vctrl, vtune, hold, zero);
inout vctrl, vtune, zero;
input hold;
electrical vctrl, vtune, hold, zero;
electrical clamp;

parameter real r1 = 8e3 from (0:inf);
parameter real c1 = 12e-12 from (0:inf);
parameter real c2 = 0.25e-12 from (0:inf);
parameter real r3 = 3e3 from (0:inf);
parameter real c3 = 0.3e-12 from (0:inf);
parameter real ron_ctrl = 1e3 from (0:inf);
parameter real ron_zero = 0.4e3 from (0:inf);
parameter real rsource = 0.5e3 from (0:inf);
parameter real vsource = 0.35;
parameter real roff = 1e12 from (0:inf);
parameter real leak = 0;
parameter real vdd = 0.7 from (0:inf);

real closed;

analog begin
    // Zero, integrating capacitor and the two ripple poles
    I(vctrl, zero) <+ V(vctrl, zero) / r1;
    I(zero) <+ c1 * ddt(V(zero));
    I(vctrl) <+ c2 * ddt(V(vctrl));
    I(vctrl, vtune) <+ V(vctrl, vtune) / r3;
    I(vtune) <+ c3 * ddt(V(vtune));

    // Clamp VCTRL and C1 through their own gates to the divider while HOLD is high. The divider is off
    // otherwise, so its node floats between the open gates.
    closed = 0.5 * (1 + tanh(20 * (V(hold) / vdd - 0.5)));
    I(vctrl, clamp) <+ V(vctrl, clamp) * (closed / ron_ctrl + (1 - closed) / roff);
    I(zero, clamp) <+ V(zero, clamp) * (closed / ron_zero + (1 - closed) / roff);
    I(clamp) <+ (V(clamp) - vsource) * (closed / rsource + (1 - closed) / roff);

    // Gate leakage into VTUNE
    I(vtune) <+ -leak;
end

endmodule
