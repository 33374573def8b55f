// Behavioural loop around the logic

`timescale 1ns / 1fs

module model_oscillator (
    input  logic [3:0] band,
    input  logic [7:0] dac,
    input  logic [6:0] trim,
    input  logic       bias_en,
    input  logic       osc_en,
    input  logic       inj_en,
    input  logic       samp_en,
    input  logic       tspc_en,
    output logic       clk62,
    output logic       samp,
    output logic       quad,
    output logic       div62
);

    localparam real Pi = 3.141592653589793;

    // case settings, written by the testbench before reset release
    real fref_hz        = 250.0e6;
    real lock_range_hz  = 6.0e6;
    real band_zero_hz   = 6.5e9;     // band 0, code 0
    real band_step_hz   = 65.0e6;
    real code_step_hz   = 0.73e6;
    real tspc_step_hz   = 0.0;       // added while the TSPC dividers are off
    real drift_hz_per_s = 0.0;
    real offset_v       = 0.010;
    real amplitude_v    = 0.4;
    real trim_step_v    = 0.002;
    real pole_s         = 160.0e-9;

    // state
    real    phase = 0.0;             // tank phase against 24 x fref at the pulse, radians
    real    code_filtered = 128.0;
    real    frequency_hz = 6.0e9;
    real    detuning_hz = 0.0;
    real    now_s = 0.0;
    longint pulses = 0;
    int     slips = 0;
    logic   quad_previous = 1'b0;

    function automatic real tank_hz(input logic [3:0] band_code, input real code);
        return band_zero_hz - band_step_hz * band_code + code_step_hz * code;
    endfunction

    function automatic real wrap(input real angle);
        real result;
        result = angle;
        while (result > Pi) result -= 2.0 * Pi;
        while (result <= -Pi) result += 2.0 * Pi;
        return result;
    endfunction

    initial begin
        clk62 = 1'b0;
        samp  = 1'b0;
        quad  = 1'b0;
    end

    // one reference pulse a step
    initial begin
        real period_ns;
        real held;
        real gain;
        #1;
        forever begin
            period_ns = 1.0e9 / fref_hz;
            now_s += period_ns * 1.0e-9;
            code_filtered += (real'(dac) - code_filtered) * (1.0 - $exp(-period_ns * 1.0e-9 / pole_s));
            frequency_hz = tank_hz(band, code_filtered) + (tspc_en ? 0.0 : tspc_step_hz) + drift_hz_per_s * now_s;
            detuning_hz = frequency_hz - 24.0 * fref_hz;
            phase = wrap(phase + 2.0 * Pi * detuning_hz * period_ns * 1.0e-9);
            if (osc_en && inj_en) begin
                gain = 2.0 * Pi * lock_range_hz * period_ns * 1.0e-9;
                phase = wrap(phase - gain * $sin(2.0 * phase));
            end
            pulses++;

            // decisions at every fourth pulse, read at the next clk62 rising edge
            if (pulses % 4 == 0) begin
                held = offset_v - trim_step_v * real'($signed(trim));
                if (osc_en) held -= amplitude_v * $sin(phase);
                samp = samp_en && held > 0.0;
                quad = samp_en && osc_en && $cos(phase) > 0.0;
                if (quad != quad_previous && osc_en && inj_en) slips++;
                quad_previous = quad;
                #(period_ns / 2.0) clk62 = 1'b1;
                #(period_ns / 2.0);
            end else if (pulses % 4 == 2) begin
                #(period_ns / 2.0) clk62 = 1'b0;
                #(period_ns / 2.0);
            end else begin
                #(period_ns);
            end
        end
    end

    // oscillator divided by 96
    initial begin
        div62 = 1'b0;
        #1;
        forever begin
            if (osc_en && tspc_en) #(1.0e9 * 48.0 / frequency_hz) div62 = !div62;
            else #1 div62 = 1'b0;
        end
    end

endmodule
