// Durix ring oscillator, quadrature model

`include "constants.vams"
`include "disciplines.vams"

module durix_vco(vtune, vmid, band0, band1, band2, band3, kick, offset, ck);
input vtune, vmid, band0, band1, band2, band3, kick, offset;
output ck;
electrical vtune, vmid, band0, band1, band2, band3, kick, offset, ck;
electrical x, y;

parameter real vdd = 0.7 from (0:inf);
parameter real growth = 0.1 from (0:inf);
parameter real sharpness = 40 from (0:inf);
parameter real push = 1e10;
parameter real offset_gain = 1e9;
parameter real scale = 1e-12 from (0:inf);

// Per-band fit: f = centre + slope * (VTUNE - VMID) + curve * (VTUNE - VMID)^2
parameter real f0 = 1.5e+09 from (0:inf);
parameter real k0 = 3.6e9;
parameter real q0 = 0;
parameter real f1 = 1.82e+09 from (0:inf);
parameter real k1 = 3.6e9;
parameter real q1 = 0;
parameter real f2 = 2.14e+09 from (0:inf);
parameter real k2 = 3.6e9;
parameter real q2 = 0;
parameter real f3 = 2.46e+09 from (0:inf);
parameter real k3 = 3.6e9;
parameter real q3 = 0;
parameter real f4 = 2.78e+09 from (0:inf);
parameter real k4 = 3.6e9;
parameter real q4 = 0;
parameter real f5 = 3.1e+09 from (0:inf);
parameter real k5 = 3.6e9;
parameter real q5 = 0;
parameter real f6 = 3.42e+09 from (0:inf);
parameter real k6 = 3.6e9;
parameter real q6 = 0;
parameter real f7 = 3.74e+09 from (0:inf);
parameter real k7 = 3.6e9;
parameter real q7 = 0;
parameter real f8 = 4.06e+09 from (0:inf);
parameter real k8 = 3.6e9;
parameter real q8 = 0;
parameter real f9 = 4.38e+09 from (0:inf);
parameter real k9 = 3.6e9;
parameter real q9 = 0;
parameter real f10 = 4.7e+09 from (0:inf);
parameter real k10 = 3.6e9;
parameter real q10 = 0;
parameter real f11 = 5.02e+09 from (0:inf);
parameter real k11 = 3.6e9;
parameter real q11 = 0;
parameter real f12 = 5.34e+09 from (0:inf);
parameter real k12 = 3.6e9;
parameter real q12 = 0;
parameter real f13 = 5.66e+09 from (0:inf);
parameter real k13 = 3.6e9;
parameter real q13 = 0;
parameter real f14 = 5.98e+09 from (0:inf);
parameter real k14 = 3.6e9;
parameter real q14 = 0;
parameter real f15 = 6.3e+09 from (0:inf);
parameter real k15 = 3.6e9;
parameter real q15 = 0;

integer band;
real centre, slope, curve, tune, frequency, omega, radius;

analog begin
    // Decode the band code
    band = 0;
    if (V(band0) > vdd / 2) band = band + 1;
    if (V(band1) > vdd / 2) band = band + 2;
    if (V(band2) > vdd / 2) band = band + 4;
    if (V(band3) > vdd / 2) band = band + 8;

    // Look up the band's fit
    case (band)
        0: begin centre = f0; slope = k0; curve = q0; end
        1: begin centre = f1; slope = k1; curve = q1; end
        2: begin centre = f2; slope = k2; curve = q2; end
        3: begin centre = f3; slope = k3; curve = q3; end
        4: begin centre = f4; slope = k4; curve = q4; end
        5: begin centre = f5; slope = k5; curve = q5; end
        6: begin centre = f6; slope = k6; curve = q6; end
        7: begin centre = f7; slope = k7; curve = q7; end
        8: begin centre = f8; slope = k8; curve = q8; end
        9: begin centre = f9; slope = k9; curve = q9; end
        10: begin centre = f10; slope = k10; curve = q10; end
        11: begin centre = f11; slope = k11; curve = q11; end
        12: begin centre = f12; slope = k12; curve = q12; end
        13: begin centre = f13; slope = k13; curve = q13; end
        14: begin centre = f14; slope = k14; curve = q14; end
        15: begin centre = f15; slope = k15; curve = q15; end
        default: begin centre = f15; slope = k15; curve = q15; end
    endcase

    tune = V(vtune, vmid);
    frequency = centre + slope * tune + curve * tune * tune + offset_gain * V(offset);
    omega = 2 * `M_PI * frequency;
    radius = V(x) * V(x) + V(y) * V(y);

    // Rotate at omega and pull the amplitude to 1
    I(x) <+ scale * (ddt(V(x)) + omega * V(y) - growth * omega * (1 - radius) * V(x) - push * V(kick));
    I(y) <+ scale * (ddt(V(y)) - omega * V(x) - growth * omega * (1 - radius) * V(y));

    // Square up the in-phase output
    V(ck) <+ 0.5 * vdd * (1 + tanh(sharpness * V(x)));
end

endmodule
