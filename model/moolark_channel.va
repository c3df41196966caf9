// Moolark channel model: CSA and CR-RC shaper, with parameters fitted at one corner

`include "constants.vams"
`include "disciplines.vams"

module moolark_channel(inp, csa, out);
    inout inp, csa, out;
    electrical inp, csa, out;
    electrical series, sensed, parallel, rise, loss, high, high_slope, shaped, shaped_slope;
    electrical ota_noise, shaper_series, shaper_parallel;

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

    // shaper noise: at the OTA's input, and at the shaper's input as in the CSA
    parameter real c_shaper = 1e-12 from (0:inf);
    parameter real white_ota = 0 from [0:inf);
    parameter real flicker_ota = 0 from [0:inf);
    parameter real white_shaper_series = 0 from [0:inf);
    parameter real white_shaper_parallel = 0 from [0:inf);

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

        // OTA noise voltage e, read on 1 Ohm; the output takes H (csa - e) + e through the OTA pair
        I(ota_noise) <+ V(ota_noise);
        I(ota_noise) <+ white_noise(white_ota, "ota_white");
        I(ota_noise) <+ flicker_noise(flicker_ota, 1, "ota_flicker");

        // shaper series voltage, and its parallel current on c_shaper; the 1000 s leak only sets the DC point
        I(shaper_series) <+ V(shaper_series);
        I(shaper_series) <+ white_noise(white_shaper_series, "shaper_series");
        I(shaper_parallel) <+ c_shaper * ddt(V(shaper_parallel)) + c_shaper / 1e3 * V(shaper_parallel);
        I(shaper_parallel) <+ white_noise(white_shaper_parallel, "shaper_parallel");

        // CR-RC pair H = -G s tau / (1 + s tau/q + s^2 tau^2), as x = u / (1 + s tau/q + s^2 tau^2) and
        // H u = -G s tau x. The input u enters without ddt: with OpenVAF and ngspice 45, ddt() of a node that
        // holds no charge of its own gave no response in .noise, which silenced the shaper's noise nodes.
        I(high) <+ tau_shaper * ddt(V(high)) - V(high_slope);
        I(high_slope) <+ tau_shaper * ddt(V(high_slope)) + V(high_slope) / q_shaper + V(high)
            - (V(csa) + V(shaper_series) + V(shaper_parallel) - V(ota_noise));

        // OTA pair
        I(shaped) <+ tau_extra * ddt(V(shaped)) - V(shaped_slope);
        I(shaped_slope) <+ tau_extra * ddt(V(shaped_slope)) + V(shaped_slope) / q_extra + V(shaped)
            + gain * V(high_slope) - V(ota_noise);

        I(out) <+ (V(out) - baseline - V(shaped)) / r_out;
    end
endmodule
