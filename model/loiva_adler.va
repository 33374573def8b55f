// Loiva Adler phase model

`include "disciplines.vams"
`include "constants.vams"

module loiva_adler(detune, reference, inject, phase, frequency);
    inout detune, reference, inject, phase, frequency;
    electrical detune, reference, inject, phase, frequency;
    electrical excess;

    // pull p(theta) in rad/ns and rate factor r(theta), both pi-periodic
    parameter real pull_c0 = 0.0;
    parameter real pull_s2 = 0.0;
    parameter real pull_c2 = 0.0;
    parameter real pull_s4 = 0.0;
    parameter real pull_c4 = 0.0;
    parameter real pull_s6 = 0.0;
    parameter real pull_c6 = 0.0;
    parameter real pull_s8 = 0.0;
    parameter real pull_c8 = 0.0;
    parameter real pull_s10 = 0.0;
    parameter real pull_c10 = 0.0;
    parameter real rate_c0 = 1.0;
    parameter real rate_s2 = 0.0;
    parameter real rate_c2 = 0.0;
    parameter real rate_s4 = 0.0;
    parameter real rate_c4 = 0.0;
    parameter real rate_s6 = 0.0;
    parameter real rate_c6 = 0.0;
    parameter real rate_s8 = 0.0;
    parameter real rate_c8 = 0.0;
    parameter real rate_s10 = 0.0;
    parameter real rate_c10 = 0.0;
    parameter real start = 0.0;

    real theta, omega, enable, pull, rate, speed;

    analog begin
        // detune and frequency in MHz from 24 x fref, phases in radians of the tank, time in ns
        omega = 2.0e-3 * `M_PI * V(detune);
        theta = V(excess) - V(reference);
        enable = V(inject);
        pull = pull_c0
            + pull_s2 * sin(2.0 * theta) + pull_c2 * cos(2.0 * theta)
            + pull_s4 * sin(4.0 * theta) + pull_c4 * cos(4.0 * theta)
            + pull_s6 * sin(6.0 * theta) + pull_c6 * cos(6.0 * theta)
            + pull_s8 * sin(8.0 * theta) + pull_c8 * cos(8.0 * theta)
            + pull_s10 * sin(10.0 * theta) + pull_c10 * cos(10.0 * theta);
        rate = rate_c0
            + rate_s2 * sin(2.0 * theta) + rate_c2 * cos(2.0 * theta)
            + rate_s4 * sin(4.0 * theta) + rate_c4 * cos(4.0 * theta)
            + rate_s6 * sin(6.0 * theta) + rate_c6 * cos(6.0 * theta)
            + rate_s8 * sin(8.0 * theta) + rate_c8 * cos(8.0 * theta)
            + rate_s10 * sin(10.0 * theta) + rate_c10 * cos(10.0 * theta);

        // The rate factor scales the whole phase velocity, so the lock points stay where the pull
        // balances the detuning while the settling per reference period follows the pulses.
        speed = (1.0 - enable + enable * rate) * (omega - enable * pull);

        // Without injection the phase has no meaning, and a free-running phase would grow without
        // bound and lose the solver's relative tolerance, so it relaxes to its start value instead.
        // The operating point pins it there, since a free-running oscillator has no static solution.
        if ($abstime > 0.0)
            I(excess) <+ 1.0e-9 * ddt(V(excess)) - enable * speed - (1.0 - enable) * (start - theta);
        else
            I(excess) <+ V(excess) - V(reference) - start;
        V(phase) <+ theta;
        V(frequency) <+ speed / (2.0e-3 * `M_PI);
    end
endmodule
