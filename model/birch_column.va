`include "disciplines.vams"

// OTA
// A transconductor with a cubic term drives the PPF diode nodes, whose conductance is the diode's
// gm less the cross-coupled share, and the mirrors copy that node to outputs with their own
// resistance and capacitance. The CMFB loop holds the output common mode near vcm through g_cm.
// gm_eff follows the output common mode, and the other shape terms are even in the output or
// diode-node swing.
module birch_column_ota(vdd, vss, vip, vin, oap, oan, vcm);
  inout vdd, vss, vip, vin, oap, oan, vcm;
  electrical vdd, vss, vip, vin, oap, oan, vcm;
  electrical ppf;                                    // diode-node voltage, in volts of input

  parameter real gm_eff = 640e-6 from (0:inf);      // differential short-circuit transconductance
  parameter real k3 = 0;                             // cubic term of the input, 1/V^2
  parameter real v_fit = 0.03 from (0:inf);          // edge of the fitted input range
  parameter real vos = 0;                            // input offset
  parameter real c_in = 0 from [0:inf);              // input capacitance of each side, differential mode
  parameter real gm_diode = 135e-6 from (0:inf);     // diode transconductance of one side
  parameter real alpha = 0.6 from [0:1);             // cross-coupled gm over diode gm
  parameter real g_node = 10e-6 from [0:inf);        // output conductance on the diode node
  parameter real c_node = 140e-15 from (0:inf);      // diode-node capacitance, differential mode
  parameter real r_out = 250e3 from (0:inf);         // differential output resistance
  parameter real k3_out = 0;                         // cubic term of the output conductance, 1/V^2
  parameter real k5_out = 0;                         // fifth-order term of the output conductance, 1/V^4
  parameter real k_in = 0;                           // fall of the output conductance with the diode-node swing, 1/V^2
  parameter real k4_od = 0;                          // fall of gm_eff with the fourth power of the output swing, 1/V^4
  parameter real k_gm_cm = 0;                        // rise of gm_eff with the output common mode, 1/V
  parameter real c_out = 80e-15 from [0:inf);        // capacitance on each output
  parameter real g_cm = 70e-6 from (0:inf);          // common-mode conductance of each output
  parameter real cm_offset = 0;                      // output common mode less vcm at zero swing
  parameter real k4_cm = 0;                          // fall of the output common mode with the fourth power of the swing, 1/V^3
  parameter real v_out_fit = 0.4 from (0:inf);       // edge of the fitted output range
  parameter real v_edge = 0.2 from (0:inf);          // output swing limit from each rail
  parameter real v_knee = 0.02 from (0:inf);
  parameter real g_edge = 1e-3 from (0:inf);

  // EVEN TERM WITH A SMOOTH HOLD
  // Calibration drives the outputs and the diode node far beyond the fitted ranges, where the
  // polynomials would turn the output conductance negative and pull the common mode far down.
  // Beyond the edge the term follows a tanh of the edge's value and slope, a quarter of the range
  // wide, so it levels off without a kink in the model's slopes.
  analog function real even_held;
    input x, reach, c2, c4;
    real x, reach, c2, c4, width, value, slope;
    begin
      if (abs(x) <= reach)
        even_held = c2 * x * x + c4 * x * x * x * x;
      else begin
        width = 0.25 * reach;
        value = c2 * reach * reach + c4 * reach * reach * reach * reach;
        slope = 2 * c2 * reach + 4 * c4 * reach * reach * reach;
        even_held = value + slope * width * tanh((abs(x) - reach) / width);
      end
    end
  endfunction

  real v_id, v_lim, slope, drive, g_ppf, v_od, v_oc, v_cm, fall_od, g_swing, g_split, fall_cm;
  real gm_od, g_od, i_od, i_cm, edge_p, edge_n;

  analog begin
    // INPUT STAGE
    // The cubic is continued along its tangent outside the fitted range, which keeps the
    // transconductance positive for the large inputs of calibration.
    v_id = V(vip, vin) + vos;
    v_lim = v_fit + k3 * v_fit * v_fit * v_fit;
    slope = 1 + 3 * k3 * v_fit * v_fit;
    if (v_id > v_fit)
      drive = v_lim + slope * (v_id - v_fit);
    else if (v_id < -v_fit)
      drive = -v_lim + slope * (v_id + v_fit);
    else
      drive = v_id + k3 * v_id * v_id * v_id;       // fitted over the THD bench's input swing, and sets its HD3

    I(vip, vin) <+ 0.5 * c_in * ddt(V(vip, vin));

    // PPF NODE
    g_ppf = gm_diode * (1 - alpha) + g_node;
    I(ppf) <+ g_ppf * (V(ppf) - drive) + c_node * ddt(V(ppf));

    // OUTPUTS
    v_od = V(oap, oan);
    v_oc = 0.5 * (V(oap, vss) + V(oan, vss));
    v_cm = v_oc - V(vcm, vss);                         // common mode against the level of the fits
    fall_od = even_held(v_od, v_out_fit, 0, k4_od);       // fitted, no mechanism found
    g_swing = even_held(v_od, v_out_fit, k3_out, k5_out); // drain conductance of the output mirrors and sinks
    g_split = even_held(V(ppf), v_fit, k_in, 0);          // fitted, changes sign between the corners
    fall_cm = even_held(v_od, v_out_fit, 0, k4_cm);       // fitted with the CMFB free, no mechanism found
    gm_od = gm_eff * (1 - fall_od + k_gm_cm * v_cm);      // output mirrors lose current as their drains rise
    g_od = (1 + g_swing - g_split) / r_out;
    i_od = gm_od * V(ppf) - g_od * v_od;
    i_cm = g_cm * (v_cm - cm_offset + fall_cm);
    I(oap, vss) <+ -0.5 * i_od + i_cm + c_out * ddt(V(oap, vss));
    I(oan, vss) <+ 0.5 * i_od + i_cm + c_out * ddt(V(oan, vss));

    // SWING LIMIT
    edge_p = v_knee * (ln(1 + limexp((V(oap, vss) - V(vdd, vss) + v_edge) / v_knee))
                       - ln(1 + limexp((v_edge - V(oap, vss)) / v_knee)));
    edge_n = v_knee * (ln(1 + limexp((V(oan, vss) - V(vdd, vss) + v_edge) / v_knee))
                       - ln(1 + limexp((v_edge - V(oan, vss)) / v_knee)));
    I(oap, vss) <+ g_edge * edge_p;
    I(oan, vss) <+ g_edge * edge_n;
  end
endmodule

// TRIM DAC
// A set bit sinks its units from inn and a cleared bit from inp. The centring unit sinks from inp
// while cal is high, so I_d moves by (2 code - 63) I_u in normal operation and by (2 code - 64) I_u
// in calibration.
module birch_column_trim(vdd, vss, inp, inn, cal, t0, t1, t2, t3, t4, t5);
  inout vdd, vss, inp, inn, cal, t0, t1, t2, t3, t4, t5;
  electrical vdd, vss, inp, inn, cal, t0, t1, t2, t3, t4, t5;

  parameter real i_unit = 10.3e-9 from (0:inf);
  parameter real v_soft = 0.02 from (0:inf);         // width of a bit's logic threshold
  parameter real v_sink = 0.1 from (0:inf);          // sink compliance

  real half, code, centre;

  analog begin
    half = 0.5 * V(vdd, vss);
    code = 0.5 * (1 + tanh((V(t0, vss) - half) / v_soft))
         + 1.0 * (1 + tanh((V(t1, vss) - half) / v_soft))
         + 2.0 * (1 + tanh((V(t2, vss) - half) / v_soft))
         + 4.0 * (1 + tanh((V(t3, vss) - half) / v_soft))
         + 8.0 * (1 + tanh((V(t4, vss) - half) / v_soft))
         + 16.0 * (1 + tanh((V(t5, vss) - half) / v_soft));
    centre = 0.5 * (1 + tanh((V(cal, vss) - half) / v_soft));

    I(inn, vss) <+ i_unit * code * tanh(V(inn, vss) / v_sink);
    I(inp, vss) <+ i_unit * (63 - code + centre) * tanh(V(inp, vss) / v_sink);
  end
endmodule
