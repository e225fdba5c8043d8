`include "disciplines.vams"

module tap_path(ch0, ch1, ch2, ch3, ch4, ch5, ch6, ch7, sel, en, att_en0, att_en1, tap6, tap7, aout);
  inout ch0, ch1, ch2, ch3, ch4, ch5, ch6, ch7, sel, en, att_en0, att_en1, tap6, tap7, aout;
  electrical ch0, ch1, ch2, ch3, ch4, ch5, ch6, ch7, sel, en, att_en0, att_en1, tap6, tap7, aout;
  electrical bus, stage, lead, bout;

  (*type="instance"*) parameter real offset = 0.0;
  (*type="instance"*) parameter real ratio6 = 1.0 / 3.0;
  (*type="instance"*) parameter real ratio7 = 1.0 / 3.0;
  (*type="instance"*) parameter real ratio_slope = 0.0;
  (*type="instance"*) parameter real ratio_curve = 0.0;
  (*type="instance"*) parameter real ratio_level = 2.7;
  (*type="instance"*) parameter real slew_rise = 0.3e6 from (0:inf);
  (*type="instance"*) parameter real slew_fall = 0.3e6 from (0:inf);
  (*type="instance"*) parameter real tau = 0.5e-6 from (0:inf);
  (*type="instance"*) parameter real tau_slope = 0.0;
  (*type="instance"*) parameter real tau_curve = 0.0;
  (*type="instance"*) parameter real tau_level = 0.6;
  (*type="instance"*) parameter real bus_rate_n = 1e9 from (0:inf);
  (*type="instance"*) parameter real bus_edge_n = 0.6;
  (*type="instance"*) parameter real bus_rate_p = 1e9 from (0:inf);
  (*type="instance"*) parameter real bus_edge_p = 0.6;
  (*type="instance"*) parameter real bus_knee = 0.03 from (0:inf);
  (*type="instance"*) parameter real tau_zero = 0.0 from [0:inf);
  (*type="instance"*) parameter real tau_lead = 1e-9 from (0:inf);
  (*type="instance"*) parameter real gm_out = 1e-3 from (0:inf);
  (*type="instance"*) parameter real c_bout = 1e-12 from (0:inf);
  (*type="instance"*) parameter real i_source = 50e-6 from (0:inf);
  (*type="instance"*) parameter real i_sink = 200e-6 from (0:inf);
  (*type="instance"*) parameter real i_floor = 20e-6 from (0:inf);
  (*type="instance"*) parameter real tau_tap = 1.3e-6 from (0:inf);
  (*type="instance"*) parameter real tau_tap_bus = 0.0 from [0:inf);
  (*type="instance"*) parameter real rout = 1.0e3 from (0:inf);
  (*type="instance"*) parameter real roff = 1.0e9 from (0:inf);
  (*type="instance"*) parameter real rin_att = 4.4e6 from (0:inf);
  (*type="instance"*) parameter real att_load = 1.0 from [0:1];
  (*type="instance"*) parameter real sel_step = 0.1 from (0:inf);
  (*type="instance"*) parameter real en_threshold = 0.6;

  // Internal nodes carry their equations as currents through this conductance,
  // so that the solver's current tolerance sees volts rather than femtoamps.
  real gscale;

  real w[0:7];
  real level, input_level, error, slew_rate, rate, enabled, width, pole, attenuator6, attenuator7;
  real demand, drive, source_limit, headroom, bus_rate;
  integer k;

  analog begin
    gscale = 1e-3;

    // Channel k is selected while sel sits near (k + 1) sel_step. Near zero no
    // channel is selected, as in a break, and the output holds.
    width = sel_step / 50.0;
    for (k = 0; k < 8; k = k + 1)
      w[k] = 0.5 * (tanh((V(sel) - (k + 0.5) * sel_step) / width)
                  - tanh((V(sel) - (k + 1.5) * sel_step) / width));
    enabled = 0.5 * (1.0 + tanh((V(en) - en_threshold) / 0.02));
    attenuator6 = 0.5 * (1.0 + tanh((V(att_en0) - en_threshold) / 0.02));
    attenuator7 = 0.5 * (1.0 + tanh((V(att_en1) - en_threshold) / 0.02));

    // Attenuator taps, charged through the divider while enabled and parked otherwise.
    // The hv switches' resistance moves the ratio along the input range as a parabola.
    // Both paths' instances share the tap nodes. The divider and the current it draws
    // from the channel belong to the instance with att_load = 1 alone, so they count once
    // however many paths select the tap, and each path that selects it adds its own bus.
    I(tap6) <+ gscale * (att_load * ((tau_tap - tau_tap_bus) * ddt(V(tap6)) + V(tap6)
                         - attenuator6 * (ratio6 + ratio_slope * (V(ch6) - ratio_level) + ratio_curve * pow(V(ch6) - ratio_level, 2.0)) * V(ch6))
                         + w[6] * tau_tap_bus * ddt(V(tap6)));
    I(tap7) <+ gscale * (att_load * ((tau_tap - tau_tap_bus) * ddt(V(tap7)) + V(tap7)
                         - attenuator7 * (ratio7 + ratio_slope * (V(ch7) - ratio_level) + ratio_curve * pow(V(ch7) - ratio_level, 2.0)) * V(ch7))
                         + w[7] * tau_tap_bus * ddt(V(tap7)));

    // selected level
    input_level = w[0] * V(ch0) + w[1] * V(ch1) + w[2] * V(ch2) + w[3] * V(ch3)
                + w[4] * V(ch4) + w[5] * V(ch5) + w[6] * V(tap6) + w[7] * V(tap7);
    level = w[0] + w[1] + w[2] + w[3] + w[4] + w[5] + w[6] + w[7];

    // Bus, charged through the selected transmission gate. Each of its devices
    // conducts in proportion to its overdrive, and exponentially below its edge.
    bus_rate = bus_rate_n * bus_knee * ln(1.0 + exp((bus_edge_n - V(bus)) / bus_knee))
             + bus_rate_p * bus_knee * ln(1.0 + exp((V(bus) - bus_edge_p) / bus_knee));
    I(bus) <+ gscale * 1e-9 * (ddt(V(bus)) - bus_rate * (input_level - level * V(bus)) + V(bus));

    // Slew-limited first stage, integrating on the Miller capacitor. Its time
    // constant follows the output level as a parabola, because the output stage's
    // transconductance does, and never falls below a tenth of tau.
    pole = max(tau + tau_slope * (V(bout) - tau_level) + tau_curve * pow(V(bout) - tau_level, 2.0), 0.1 * tau);
    error = enabled * (level * V(bus) + level * offset - level * V(bout))
          - (1.0 - enabled) * V(stage);
    slew_rate = 0.5 * (slew_rise + slew_fall) + 0.5 * (slew_rise - slew_fall) * tanh(error / 1e-4);
    rate = slew_rate * tanh(error / (slew_rate * pole));

    // The Miller current enters the load mirror at split, which leads stage1 by
    // tau_zero times the slope that the first stage drives, delayed by tau_lead.
    I(lead) <+ gscale * (tau_lead * ddt(V(lead)) + V(lead) - tau_zero * rate);

    // Output stage, a follower of stage1 with its own current limits. While the floor
    // holds stage1, the push lends the output the first stage's current, so the source
    // limit grows from i_floor at rest to i_source at full slew. The slope enters as a
    // smooth max(rate, 0) over 1 mV/us, and stage1 rails over a fifth of each limit,
    // because sharper edges stall gear with gm_out near 2 mS.
    demand = gm_out * (V(stage) + V(lead) - V(bout));
    source_limit = i_floor + (i_source - i_floor) * 0.5 * (rate + sqrt(rate * rate + 1e6)) / slew_rise;
    if (demand > 0.0)
      drive = demand / pow(1.0 + pow(demand / source_limit, 4.0), 0.25);
    else
      drive = demand / pow(1.0 + pow(demand / i_sink, 4.0), 0.25);

    headroom = 0.5 * (1.0 + tanh(error / 1e-4)) * 0.5 * (1.0 - tanh((demand - source_limit) / (0.2 * source_limit)))
             + 0.5 * (1.0 - tanh(error / 1e-4)) * 0.5 * (1.0 - tanh((-demand - i_sink) / (0.2 * i_sink)));
    // stage1 rails where the output stage runs out of current
    I(stage) <+ gscale * tau * (ddt(V(stage)) - enabled * headroom * rate - (1.0 - enabled) * rate);

    // buffer output node
    I(bout) <+ c_bout * ddt(V(bout)) - enabled * drive + (1.0 - enabled) * V(bout) / rout;

    // attenuator load while enabled
    I(ch6) <+ att_load * attenuator6 * V(ch6) / rin_att;
    I(ch7) <+ att_load * attenuator7 * V(ch7) / rin_att;

    // pad stage
    I(bout, aout) <+ (V(bout) - V(aout)) / (enabled * rout + (1.0 - enabled) * roff);
  end
endmodule
