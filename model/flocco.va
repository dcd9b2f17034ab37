// FLOCCO behavioural model: ring phase on a capacitor node, period Q / I + D

`include "constants.vams"
`include "disciplines.vams"

module flocco_model(vdd, vss, ictl, pd, ck);
    inout vdd, vss, ictl, pd, ck;
    electrical vdd, vss, ictl, pd, ck, phase, wake;

    // tuning curve: a period is three ramps of charge Q from the pin current, plus a fixed delay D
    // The defaults are the fit to the extracted core at the typical corner.
    parameter real cycle_charge = 0.998e-12 from (0:inf);
    parameter real cycle_delay = 4.72e-9 from [0:inf);

    // first rising ck edge after pd falls: a fixed time, the wake-up window and the bias slew,
    // then a number of settled periods
    parameter real start_time = 27.2e-9 from [0:inf);
    parameter real start_periods = 0.76 from [0:inf);

    // ictl pin: the mirror's input diode, I = beta (vdd - vdrop - v(ictl))^2
    parameter real beta = 420e-6 from (0:inf);
    parameter real vdrop = 0.896 from [0:2];

    // pd threshold, output sharpness and the high share of a ck period
    parameter real pd_slope = 40.0 from (0:inf);
    parameter real sharpness = 20.0 from (0:inf);
    parameter real duty = 0.5 from (0:1);

    // phase node, 1 V a cycle, and wake node, 1 V a start_time, each parked in 100 ps
    localparam real cphase = 1e-12;
    localparam real gpark = 1e-2;
    localparam real shortest = 1e-12;

    // pin clamp in pd, and a leak that keeps the pin defined
    localparam real rclamp = 1e3;
    localparam real gleak = 1e-12;

    real rail, asleep, blank, headroom, current, frequency;
    real wave, started, timed, running, level, offset;

    analog begin
        rail = V(vdd, vss);
        asleep = 0.5 * (1.0 + tanh(pd_slope * (V(pd, vss) - 0.5 * rail)));

        // input mirror, cut and clamped in pd
        headroom = max(rail - vdrop - V(ictl, vss), 0.0);
        current = beta * headroom * headroom;
        I(vdd, ictl) <+ (1.0 - asleep) * current;
        I(ictl, vss) <+ asleep * V(ictl, vss) / rclamp + gleak * V(ictl, vss);
        frequency = current / (cycle_charge + cycle_delay * current);

        // wake timer: d(wake)/dt = 1 / start_time from pd falling until it reaches 2, at 0 in pd
        timed = 0.5 * (1.0 + tanh(sharpness * (V(wake) - 2.0)));
        I(wake) <+ cphase * ddt(V(wake));
        I(wake) <+ -cphase * (1.0 - asleep) * (1.0 - timed) / max(start_time, shortest);
        I(wake) <+ asleep * gpark * V(wake);

        // d(phase)/dt = f once the timer has passed 1, held at -start_periods in pd
        running = 0.5 * (1.0 + tanh(sharpness * (V(wake) - 1.0)));
        I(phase) <+ cphase * ddt(V(phase));
        I(phase) <+ -cphase * (1.0 - asleep) * running * frequency;
        I(phase) <+ asleep * gpark * (V(phase) + start_periods);

        // rising edges at whole cycles, low before the first
        // The output is blanked at a lower pd level than the phase is parked at, so that
        // ck stays low while the phase runs back through its cycles at sleep entry.
        // The sine is compared with a level for the duty, and shifted so that it still
        // crosses that level rising at whole cycles.
        blank = 0.5 * (1.0 + tanh(pd_slope * (V(pd, vss) - 0.3 * rail)));
        level = cos(`M_PI * duty);
        offset = asin(level);
        wave = 0.5 * (1.0 + tanh(sharpness * (sin(`M_TWO_PI * V(phase) + offset) - level)));
        started = 0.5 * (1.0 + tanh(sharpness * (V(phase) + 0.25)));
        V(ck, vss) <+ rail * wave * started * (1.0 - blank);
    end
endmodule
