`include "disciplines.vams"

module tap_path(ch0, ch1, ch2, ch3, ch4, ch5, ch6, ch7, sel, en, aout);
  inout ch0, ch1, ch2, ch3, ch4, ch5, ch6, ch7, sel, en, aout;
  electrical ch0, ch1, ch2, ch3, ch4, ch5, ch6, ch7, sel, en, aout;
  electrical follow, tap6, tap7;

  (*type="instance"*) parameter real offset = 0.0;
  (*type="instance"*) parameter real ratio6 = 1.0 / 3.0;
  (*type="instance"*) parameter real ratio7 = 1.0 / 3.0;
  (*type="instance"*) parameter real slew_rise = 0.3e6 from (0:inf);
  (*type="instance"*) parameter real slew_fall = 0.3e6 from (0:inf);
  (*type="instance"*) parameter real tau = 0.5e-6 from (0:inf);
  (*type="instance"*) parameter real tau_slope = 0.0;
  (*type="instance"*) parameter real tau_level = 0.6;
  (*type="instance"*) parameter real tau_tap = 1.3e-6 from (0:inf);
  (*type="instance"*) parameter real rout = 1.0e3 from (0:inf);
  (*type="instance"*) parameter real roff = 1.0e9 from (0:inf);
  (*type="instance"*) parameter real rin_att = 4.4e6 from (0:inf);
  (*type="instance"*) parameter real sel_step = 0.1 from (0:inf);
  (*type="instance"*) parameter real en_threshold = 0.6;

  // Internal nodes carry their equations as currents through this conductance,
  // so that the solver's current tolerance sees volts rather than femtoamps.
  real gscale;

  real w[0:7];
  real level, input_level, error, slew_rate, rate, enabled, width, pole;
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

    // attenuator taps, charged through the divider while selected and parked otherwise
    I(tap6) <+ gscale * (tau_tap * ddt(V(tap6)) + V(tap6) - w[6] * ratio6 * V(ch6));
    I(tap7) <+ gscale * (tau_tap * ddt(V(tap7)) + V(tap7) - w[7] * ratio7 * V(ch7));

    // selected level
    input_level = w[0] * V(ch0) + w[1] * V(ch1) + w[2] * V(ch2) + w[3] * V(ch3)
                + w[4] * V(ch4) + w[5] * V(ch5) + w[6] * V(tap6) + w[7] * V(tap7);
    level = w[0] + w[1] + w[2] + w[3] + w[4] + w[5] + w[6] + w[7];

    // Slew-limited single pole. The pole moves with the output level because the
    // output stage's transconductance does, and never falls below a tenth of tau.
    pole = max(tau + tau_slope * (V(follow) - tau_level), 0.1 * tau);
    error = enabled * (input_level + level * offset - level * V(follow)) - (1.0 - enabled) * V(follow);
    slew_rate = 0.5 * (slew_rise + slew_fall) + 0.5 * (slew_rise - slew_fall) * tanh(error / 1e-4);
    rate = slew_rate * tanh(error / (slew_rate * pole));
    I(follow) <+ gscale * tau * (ddt(V(follow)) - rate);

    // attenuator load while selected
    I(ch6) <+ enabled * w[6] * V(ch6) / rin_att;
    I(ch7) <+ enabled * w[7] * V(ch7) / rin_att;

    // pad stage
    I(aout) <+ (V(aout) - enabled * V(follow)) / (enabled * rout + (1.0 - enabled) * roff);
  end
endmodule
