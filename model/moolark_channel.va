// Moolark channel model: CSA and CR-RC shaper, with parameters fitted at one corner

`include "constants.vams"
`include "disciplines.vams"

module moolark_channel(inp, csa, out);
    inout inp, csa, out;
    electrical inp, csa, out;
    electrical series, sensed, parallel, rise, loss, high, high_slope, shaped, shaped_slope;

    // input
    parameter real r_in = 1 from (0:inf);

    // CSA
    parameter real cf_eff = 50e-15 from (0:inf);
    parameter real tau_rise = 10e-9 from (0:inf);
    parameter real tau_pole = 200e-9 from (0:inf);
    parameter real tau_zero = 200e-9 from (0:inf);
    parameter real tau_reset = 5e-6 from (0:inf);
    parameter real i_reset = 0.5e-9 from (0:inf);

    // shaper
    parameter real gain = 3 from (0:inf);
    parameter real tau_shaper = 180e-9 from (0:inf);
    parameter real q_shaper = 0.5 from (0:inf);
    parameter real tau_extra = 5e-9 from (0:inf);
    parameter real q_extra = 0.5 from (0:inf);
    parameter real baseline = 0.5;
    parameter real r_out = 1 from (0:inf);

    // noise at the input
    parameter real c_input = 1e-12 from (0:inf);
    parameter real white_series = 0 from [0:inf);
    parameter real flicker_series = 0 from [0:inf);
    parameter real white_parallel = 0 from [0:inf);

    real i_signal, v_reset;

    analog begin
        v_reset = i_reset * tau_reset / cf_eff;

        // collected electrons leave the pin, so the sensor current is minus the pin current
        I(inp) <+ V(inp) / r_in;
        i_signal = -V(inp) / r_in;

        // series noise voltage across c_input, its current read on 1 Ohm
        I(series) <+ V(series);
        I(series) <+ white_noise(white_series, "series_white");
        I(series) <+ flicker_noise(flicker_series, 1, "series_flicker");
        I(series, sensed) <+ c_input * ddt(V(series, sensed));
        I(sensed) <+ V(sensed);

        // parallel noise current, in microamps
        I(parallel) <+ 1e-6 * V(parallel);
        I(parallel) <+ white_noise(white_parallel, "parallel");

        // rise pole, on the input current in microamps to keep the states well above abstol
        I(rise) <+ tau_rise * ddt(V(rise)) + V(rise) - (1e6 * (i_signal + V(sensed)) + V(parallel));

        // loss of the loop, a pole-zero pair
        I(loss) <+ tau_pole * ddt(V(loss)) + V(loss) - V(rise) - tau_zero * ddt(V(rise));

        // feedback capacitor and the reset discharging it
        I(csa) <+ tau_reset * ddt(V(csa))
            + tau_reset / cf_eff * (i_reset * tanh(V(csa) / v_reset) - 1e-6 * V(loss));

        // CR-RC pair, -G s tau / (1 + s tau/q + s^2 tau^2)
        I(high) <+ tau_shaper * ddt(V(high)) - V(high_slope);
        I(high_slope) <+ tau_shaper * ddt(V(high_slope)) + V(high_slope) / q_shaper + V(high)
            + gain * tau_shaper * ddt(V(csa));

        // OTA pair
        I(shaped) <+ tau_extra * ddt(V(shaped)) - V(shaped_slope);
        I(shaped_slope) <+ tau_extra * ddt(V(shaped_slope)) + V(shaped_slope) / q_extra + V(shaped) - V(high);

        I(out) <+ (V(out) - baseline - V(shaped)) / r_out;
    end
endmodule
