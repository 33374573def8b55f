// Loiva sequencer for d_cosim

// One input vector and two output vectors. The shim takes one bit a node in the order of the
// ports in Verilator's header, which puts the 3-bit strength before the 32-bit outputs, so a
// d_cosim output list starts with strength's three nodes, top bit first, then outputs' 32 from
// its top bit. The lengths are parameters, so a bench that needs short states builds its own
// library with -G overrides; SkipSearch starts CENTRE from StartBand and StartCode after the trim.
//
// inputs     bits   outputs                                 bits
// clk        5      band                                    31:28
// rstn       4      dac                                     27:20
// samp       3      trim                                    19:13
// quad       2      tspc_en, samp_en, inj_en, osc_en, bias_en 12:8
// div62      1      lock, lol                               7:6
// lol_clear  0      narrow                                  5
//                   state                                   4:2
//                   (unused, low)                           1:0
//
// strength   2:0    injection strength k - 1, in eighths
//
// fail (state 7), steady and lol_cause stay inside.

module loiva_cosim_sequence #(
    parameter int BiasCycles    = 256,
    parameter int TrimSamples   = 64,
    parameter int SettleCycles  = 32,
    parameter int CountWindow   = 6144,
    parameter int BandTolerance = 2,
    parameter int FailTolerance = 4,
    parameter int InjectCycles  = 64,
    parameter int StepCycles    = 128,
    parameter int CentreLimit   = 65536,
    parameter int LockSamples   = 255,
    parameter int LockWindows   = 4,
    parameter int LockBalance   = 64,
    parameter int EndHold       = 1024,
    parameter int WindowTop     = 28,
    parameter int WindowBottom  = 20,
    parameter int StrengthMin   = 5,
    parameter int SkipSearch    = 0,
    parameter int StartBand     = 0,
    parameter int StartCode     = 128
) (
    input  logic [5:0]  inputs,
    output logic [31:0] outputs,
    output logic [2:0]  strength
);

    // least strength in eighths, held to 1 to 8 as STRENGTH_MIN holds it
    localparam int FloorEighths = StrengthMin < 1 ? 1 : (StrengthMin > 8 ? 8 : StrengthMin);
    localparam logic [2:0] FloorCode = 3'(FloorEighths - 1);

    logic [18:0] integ;
    logic [2:0]  fail_cause;
    logic [17:0] count;
    logic [17:0] search_error;
    logic [3:0]  inj_s;
    logic        fail;
    logic        steady;
    logic        lol_cause;

    loiva_logic logic_core (
        .clk            (inputs[5]),
        .rstn           (inputs[4]),
        .samp           (inputs[3]),
        .quad           (inputs[2]),
        .div62          (inputs[1]),
        .run            (1'b1),
        .skip_search    (SkipSearch != 0),
        .lol_clear      (inputs[0]),
        .bias_cycles    (16'(BiasCycles)),
        .trim_samples   (8'(TrimSamples)),
        .settle_cycles  (12'(SettleCycles)),
        .count_window   (16'(CountWindow)),
        .band_tolerance (8'(BandTolerance)),
        .fail_tolerance (8'(FailTolerance)),
        .inject_cycles  (12'(InjectCycles)),
        .step_cycles    (12'(StepCycles)),
        .centre_limit   (20'(CentreLimit)),
        .lock_samples   (8'(LockSamples)),
        .lock_windows   (5'(LockWindows)),
        .lock_balance   (8'(LockBalance)),
        .end_hold       (12'(EndHold)),
        .window_top     (8'(WindowTop)),
        .window_bottom  (8'(WindowBottom)),
        .strength_floor (FloorCode),
        .track_en       (1'b0),
        .preset_band    (4'(StartBand)),
        .preset_dac     (8'(StartCode)),
        .preset_trim    (7'd0),
        .preset_en      (5'd0),
        .preset_strength (3'd7),
        .band           (outputs[31:28]),
        .dac            (outputs[27:20]),
        .trim           (outputs[19:13]),
        .tspc_en        (outputs[12]),
        .samp_en        (outputs[11]),
        .inj_en         (outputs[10]),
        .osc_en         (outputs[9]),
        .bias_en        (outputs[8]),
        .inj_s          (inj_s),
        .strength       (strength),
        .integ          (integ),
        .state          (outputs[4:2]),
        .lock           (outputs[7]),
        .lol            (outputs[6]),
        .lol_cause      (lol_cause),
        .steady         (steady),
        .fail           (fail),
        .fail_cause     (fail_cause),
        .narrow         (outputs[5]),
        .count          (count),
        .search_error   (search_error)
    );

    assign outputs[1:0] = 2'b00;

    // the integrator reaches the deck through dac alone, and the register block's inputs stay inside
    logic unused;
    assign unused = ^{integ, fail_cause, count, search_error, inj_s, fail, steady, lol_cause};

endmodule
