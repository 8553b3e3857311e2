`include "disciplines.vams"
`include "constants.vams"

// Cubic Hermite section from (xa, fa) with slope da to (xb, fb) with slope db
`define HERMITE(xa, xb, fa, fb, da, db) \
    begin \
      width = (xb) - (xa); \
      t = (x - (xa)) / width; \
      curve = (2 * t * t * t - 3 * t * t + 1) * (fa) + (t * t * t - 2 * t * t + t) * width * (da) \
            + (3 * t * t - 2 * t * t * t) * (fb) + (t * t * t - t * t) * width * (db); \
    end

// One band's ratio, chosen by the nearest whole code
`define BAND(k, low, hold, high) \
    k: begin \
      band_low = low; \
      band_hold = hold; \
      band_high = high; \
    end

module gazfa_vco(vreg, vss, b0, b1, b2, b3, p0, p1, p2, p3, p4, p5, p6, p7, temp);
  inout vreg, vss, b0, b1, b2, b3, p0, p1, p2, p3, p4, p5, p6, p7, temp;
  electrical vreg, vss, b0, b1, b2, b3, p0, p1, p2, p3, p4, p5, p6, p7, temp;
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

  // MEASURED TUNING CURVE OF BAND band_fit
  // points = 0 keeps the quadratic above. Otherwise a monotone cubic through (v1, f1) .. (vN, fN)
  // with slopes d1 .. dN, straight on above vN, and stopped below v_stop.
  parameter integer points = 0 from [0:8];
  parameter real v1 = 0, v2 = 0, v3 = 0, v4 = 0, v5 = 0, v6 = 0, v7 = 0, v8 = 0;          // V
  parameter real f1 = 0, f2 = 0, f3 = 0, f4 = 0, f5 = 0, f6 = 0, f7 = 0, f8 = 0;          // Hz
  parameter real d1 = 0, d2 = 0, d3 = 0, d4 = 0, d5 = 0, d6 = 0, d7 = 0, d8 = 0;          // Hz/V
  parameter real v_stop = -1e3;                       // V, centre of the stop
  parameter real stop_width = 0.3e-3 from (0:inf);    // V

  // MEASURED BANDS
  // band_table = 1 replaces band_step by each band's frequency over band_fit's, measured at
  // table_low, vhold and table_high, straight between them and flat outside.
  parameter integer band_table = 0 from [0:1];
  parameter real table_low = 0.35, table_high = 0.50;
  parameter real band0_low = 1 from (0:inf), band0_hold = 1 from (0:inf), band0_high = 1 from (0:inf);
  parameter real band1_low = 1 from (0:inf), band1_hold = 1 from (0:inf), band1_high = 1 from (0:inf);
  parameter real band2_low = 1 from (0:inf), band2_hold = 1 from (0:inf), band2_high = 1 from (0:inf);
  parameter real band3_low = 1 from (0:inf), band3_hold = 1 from (0:inf), band3_high = 1 from (0:inf);
  parameter real band4_low = 1 from (0:inf), band4_hold = 1 from (0:inf), band4_high = 1 from (0:inf);
  parameter real band5_low = 1 from (0:inf), band5_hold = 1 from (0:inf), band5_high = 1 from (0:inf);
  parameter real band6_low = 1 from (0:inf), band6_hold = 1 from (0:inf), band6_high = 1 from (0:inf);
  parameter real band7_low = 1 from (0:inf), band7_hold = 1 from (0:inf), band7_high = 1 from (0:inf);
  parameter real band8_low = 1 from (0:inf), band8_hold = 1 from (0:inf), band8_high = 1 from (0:inf);
  parameter real band9_low = 1 from (0:inf), band9_hold = 1 from (0:inf), band9_high = 1 from (0:inf);
  parameter real band10_low = 1 from (0:inf), band10_hold = 1 from (0:inf), band10_high = 1 from (0:inf);
  parameter real band11_low = 1 from (0:inf), band11_hold = 1 from (0:inf), band11_high = 1 from (0:inf);
  parameter real band12_low = 1 from (0:inf), band12_hold = 1 from (0:inf), band12_high = 1 from (0:inf);
  parameter real band13_low = 1 from (0:inf), band13_hold = 1 from (0:inf), band13_high = 1 from (0:inf);
  parameter real band14_low = 1 from (0:inf), band14_hold = 1 from (0:inf), band14_high = 1 from (0:inf);
  parameter real band15_low = 1 from (0:inf), band15_hold = 1 from (0:inf), band15_high = 1 from (0:inf);

  // TEMPERATURE
  // The voltage of temp is the temperature in C. The frequency moves by ratio_cold at temp_cold and
  // ratio_hot at temp_hot against temp_nominal, straight between, and stays flat outside.
  parameter real temp_nominal = 25, temp_cold = -20, temp_hot = 110;
  parameter real ratio_cold = 1 from (0:inf), ratio_hot = 1 from (0:inf);

  // EDGE STEPS
  // edge_step > 0 ends a time step half of edge_step after every phase edge, rising or falling,
  // so that the ADC bridges that read the phases place each edge that late and no later.
  parameter real edge_step = 0 from [0:inf);

  real bit0, bit1, bit2, bit3, code, ratio, offset, phase, x, t, width, curve, running, heat, frequency;
  real band_low, band_hold, band_high, sine, cosine, diagonal, level0, level1, level2, level3, eighth;
  integer whole;

  analog begin
    // BAND
    // The bits are read through a steep tanh in place of a threshold, to keep the model smooth.
    bit0 = 0.5 * (1 + tanh(100 * (V(b0, vss) - 0.5 * vdd)));
    bit1 = 0.5 * (1 + tanh(100 * (V(b1, vss) - 0.5 * vdd)));
    bit2 = 0.5 * (1 + tanh(100 * (V(b2, vss) - 0.5 * vdd)));
    bit3 = 0.5 * (1 + tanh(100 * (V(b3, vss) - 0.5 * vdd)));
    code = bit0 + 2 * bit1 + 4 * bit2 + 8 * bit3;
    x = V(vreg, vss);
    offset = x - vhold;

    if (band_table == 0)
      ratio = pow(1 + band_step, band_fit - code);
    else begin
      whole = floor(code + 0.5);
      case (whole)
        `BAND(0, band0_low, band0_hold, band0_high)
        `BAND(1, band1_low, band1_hold, band1_high)
        `BAND(2, band2_low, band2_hold, band2_high)
        `BAND(3, band3_low, band3_hold, band3_high)
        `BAND(4, band4_low, band4_hold, band4_high)
        `BAND(5, band5_low, band5_hold, band5_high)
        `BAND(6, band6_low, band6_hold, band6_high)
        `BAND(7, band7_low, band7_hold, band7_high)
        `BAND(8, band8_low, band8_hold, band8_high)
        `BAND(9, band9_low, band9_hold, band9_high)
        `BAND(10, band10_low, band10_hold, band10_high)
        `BAND(11, band11_low, band11_hold, band11_high)
        `BAND(12, band12_low, band12_hold, band12_high)
        `BAND(13, band13_low, band13_hold, band13_high)
        `BAND(14, band14_low, band14_hold, band14_high)
        default: begin
          band_low = band15_low;
          band_hold = band15_hold;
          band_high = band15_high;
        end
      endcase
      if (x <= table_low)
        ratio = band_low;
      else if (x <= vhold)
        ratio = band_low + (band_hold - band_low) * (x - table_low) / (vhold - table_low);
      else if (x <= table_high)
        ratio = band_hold + (band_high - band_hold) * (x - vhold) / (table_high - vhold);
      else
        ratio = band_high;
    end

    // TUNING CURVE
    if (points == 0)
      curve = f_hold + kvco * offset + kvco2 * offset * offset;
    else if (x < v1)
      curve = f1;
    else if (points == 1)
      curve = f1 + d1 * (x - v1);
    else if (x < v2)
      `HERMITE(v1, v2, f1, f2, d1, d2)
    else if (points == 2)
      curve = f2 + d2 * (x - v2);
    else if (x < v3)
      `HERMITE(v2, v3, f2, f3, d2, d3)
    else if (points == 3)
      curve = f3 + d3 * (x - v3);
    else if (x < v4)
      `HERMITE(v3, v4, f3, f4, d3, d4)
    else if (points == 4)
      curve = f4 + d4 * (x - v4);
    else if (x < v5)
      `HERMITE(v4, v5, f4, f5, d4, d5)
    else if (points == 5)
      curve = f5 + d5 * (x - v5);
    else if (x < v6)
      `HERMITE(v5, v6, f5, f6, d5, d6)
    else if (points == 6)
      curve = f6 + d6 * (x - v6);
    else if (x < v7)
      `HERMITE(v6, v7, f6, f7, d6, d7)
    else if (points == 7)
      curve = f7 + d7 * (x - v7);
    else if (x < v8)
      `HERMITE(v7, v8, f7, f8, d7, d8)
    else
      curve = f8 + d8 * (x - v8);
    running = 0.5 * (1 + tanh((x - v_stop) / stop_width));

    // TEMPERATURE
    heat = 1;
    if (V(temp, vss) < temp_nominal && temp_nominal > temp_cold)
      heat = 1 + (ratio_cold - 1) * (temp_nominal - max(V(temp, vss), temp_cold)) / (temp_nominal - temp_cold);
    else if (V(temp, vss) > temp_nominal && temp_hot > temp_nominal)
      heat = 1 + (ratio_hot - 1) * (min(V(temp, vss), temp_hot) - temp_nominal) / (temp_hot - temp_nominal);

    frequency = max(ratio * curve * heat * running, 0);

    // PHASE INTEGRATOR
    // The node holds only the phase beyond f_hold * t, so it stays small and keeps its precision
    // over a long run. scale keeps its current near the circuit's own.
    I(excess) <+ scale * ddt(V(excess));
    I(excess) <+ -scale * (frequency - f_hold);
    phase = f_hold * $abstime + V(excess) + phase0;

    if (edge_step > 0 && frequency > 0) begin
      eighth = 8 * phase - floor(8 * phase);
      $bound_step((1 - eighth) / (8 * frequency) + 0.5 * edge_step);
    end

    // SMOOTH PHASE OUTPUTS
    // Phase k is sin(2 pi (phase - k/8)) through a tanh, and phase k + 4 its mirror about vdd/2.
    sine = sin(2 * `M_PI * phase);
    cosine = cos(2 * `M_PI * phase);
    diagonal = sqrt(0.5);
    level0 = 0.5 * vdd * tanh(sharpness * sine);
    level1 = 0.5 * vdd * tanh(sharpness * diagonal * (sine - cosine));
    level2 = -0.5 * vdd * tanh(sharpness * cosine);
    level3 = -0.5 * vdd * tanh(sharpness * diagonal * (sine + cosine));
    I(p0, vss) <+ V(p0, vss) - 0.5 * vdd - level0;
    I(p1, vss) <+ V(p1, vss) - 0.5 * vdd - level1;
    I(p2, vss) <+ V(p2, vss) - 0.5 * vdd - level2;
    I(p3, vss) <+ V(p3, vss) - 0.5 * vdd - level3;
    I(p4, vss) <+ V(p4, vss) - 0.5 * vdd + level0;
    I(p5, vss) <+ V(p5, vss) - 0.5 * vdd + level1;
    I(p6, vss) <+ V(p6, vss) - 0.5 * vdd + level2;
    I(p7, vss) <+ V(p7, vss) - 0.5 * vdd + level3;
  end
endmodule
