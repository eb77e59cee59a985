// Durix charge pump, fitted current source

`include "constants.vams"
`include "disciplines.vams"

module durix_pump(up, dn, en, icp0, icp1, icp2, icp3, icp4, vctrl);
input up, dn, en, icp0, icp1, icp2, icp3, icp4;
inout vctrl;
electrical up, dn, en, icp0, icp1, icp2, icp3, icp4, vctrl;

parameter real unit_up = 1.5e-6;
parameter real unit_down = 1.5e-6;
parameter real leak = 0;
parameter real drift = 1 from [1:inf);
parameter real gate_leak = 0;
parameter real vdd = 0.7 from (0:inf);

integer code;
real source, sink, enabled;

analog begin
    // Decode the pump code
    code = 0;
    if (V(icp0) > vdd / 2) code = code + 1;
    if (V(icp1) > vdd / 2) code = code + 2;
    if (V(icp2) > vdd / 2) code = code + 4;
    if (V(icp3) > vdd / 2) code = code + 8;
    if (V(icp4) > vdd / 2) code = code + 16;

    // Follow the input ramps, so a short pulse carries its true charge
    source = min(max(V(up) / vdd, 0), 1);
    sink = min(max(V(dn) / vdd, 0), 1);
    enabled = min(max(V(en) / vdd, 0), 1);

    // Scale the leakage while tri-stated, so a short standby drifts like a long one. The HOLD gate's
    // leakage reaches the filter through its own model once, so only its extra share is added here.
    I(vctrl) <+ -enabled * code * (unit_up * source - unit_down * sink) - leak * (enabled + (1 - enabled) * drift)
                - (1 - enabled) * (drift - 1) * gate_leak;
end

endmodule
