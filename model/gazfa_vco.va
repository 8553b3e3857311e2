`include "disciplines.vams"
`include "constants.vams"

module gazfa_vco(vreg, vss, b0, b1, b2, b3, p0, p1, p2, p3, p4, p5, p6, p7);
  inout vreg, vss, b0, b1, b2, b3, p0, p1, p2, p3, p4, p5, p6, p7;
  electrical vreg, vss, b0, b1, b2, b3, p0, p1, p2, p3, p4, p5, p6, p7;
  electrical excess;                          // excess phase in cycles

  parameter real f_hold = 2.5e9 from (0:inf);         // Hz at vreg = vhold in band band_fit
  parameter real kvco = 3e9 from [0:inf);             // Hz/V
  parameter real kvco2 = 0;                           // Hz/V^2
  parameter integer band_fit = 8 from [0:15];
  parameter real band_step = 0.05 from [0:1);         // relative, code 0 fastest
  parameter real vhold = 0.425;
  parameter real phase0 = 0;                          // cycles at t = 0
  parameter real vdd = 0.7 from (0:inf);
  parameter real sharpness = 4 from (0:inf);
  parameter real scale = 1e-12 from (0:inf);

  real code, ratio, offset, phase;

  analog begin
    // BAND
    // The bits are read through a steep tanh in place of a threshold, to keep the model smooth.
    code = 0.5 * (1 + tanh(100 * (V(b0, vss) - 0.5 * vdd)))
         + 1.0 * (1 + tanh(100 * (V(b1, vss) - 0.5 * vdd)))
         + 2.0 * (1 + tanh(100 * (V(b2, vss) - 0.5 * vdd)))
         + 4.0 * (1 + tanh(100 * (V(b3, vss) - 0.5 * vdd)));
    ratio = pow(1 + band_step, band_fit - code);

    // PHASE INTEGRATOR
    // The node holds only the phase beyond f_hold * t, so it stays small and keeps its precision
    // over a long run. scale keeps its current near the circuit's own.
    offset = V(vreg, vss) - vhold;
    I(excess) <+ scale * ddt(V(excess));
    I(excess) <+ -scale * (f_hold * (ratio - 1) + ratio * (kvco * offset + kvco2 * offset * offset));

    // SMOOTH PHASE OUTPUTS
    phase = f_hold * $abstime + V(excess) + phase0;
    I(p0, vss) <+ V(p0, vss) - 0.5 * vdd * (1 + tanh(sharpness * sin(2 * `M_PI * phase)));
    I(p1, vss) <+ V(p1, vss) - 0.5 * vdd * (1 + tanh(sharpness * sin(2 * `M_PI * (phase - 0.125))));
    I(p2, vss) <+ V(p2, vss) - 0.5 * vdd * (1 + tanh(sharpness * sin(2 * `M_PI * (phase - 0.25))));
    I(p3, vss) <+ V(p3, vss) - 0.5 * vdd * (1 + tanh(sharpness * sin(2 * `M_PI * (phase - 0.375))));
    I(p4, vss) <+ V(p4, vss) - 0.5 * vdd * (1 + tanh(sharpness * sin(2 * `M_PI * (phase - 0.5))));
    I(p5, vss) <+ V(p5, vss) - 0.5 * vdd * (1 + tanh(sharpness * sin(2 * `M_PI * (phase - 0.625))));
    I(p6, vss) <+ V(p6, vss) - 0.5 * vdd * (1 + tanh(sharpness * sin(2 * `M_PI * (phase - 0.75))));
    I(p7, vss) <+ V(p7, vss) - 0.5 * vdd * (1 + tanh(sharpness * sin(2 * `M_PI * (phase - 0.875))));
  end
endmodule
