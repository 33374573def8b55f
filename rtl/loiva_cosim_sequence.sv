// Loiva sequencer for d_cosim

// One vector each way, as in loiva_cosim, so the first node of each d_cosim
// list is the top bit below. The lengths are parameters, so a bench that
// needs short states builds its own library with -G overrides; SkipSearch
// starts CENTRE from StartBand and StartCode after the trim.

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
    parameter int LockSamples   = 64,
    parameter int LockWindows   = 16,
    parameter int LockBalance   = 16,
    parameter int EndHold       = 1024,
    parameter int SkipSearch    = 0,
    parameter int StartBand     = 0,
    parameter int StartCode     = 128
) (
    input  logic [5:0]  inputs,
    output logic [31:0] outputs
);

    logic [18:0] integ;
    logic [2:0]  fail_cause;
    logic [17:0] count;
    logic [17:0] search_error;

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
        .track_en       (1'b0),
        .preset_band    (4'(StartBand)),
        .preset_dac     (8'(StartCode)),
        .preset_trim    (7'd0),
        .preset_en      (5'd0),
        .band           (outputs[31:28]),
        .dac            (outputs[27:20]),
        .trim           (outputs[19:13]),
        .tspc_en        (outputs[12]),
        .samp_en        (outputs[11]),
        .inj_en         (outputs[10]),
        .osc_en         (outputs[9]),
        .bias_en        (outputs[8]),
        .integ          (integ),
        .state          (outputs[4:2]),
        .lock           (outputs[7]),
        .lol            (outputs[6]),
        .lol_cause      (outputs[0]),
        .steady         (outputs[1]),
        .fail           (outputs[5]),
        .fail_cause     (fail_cause),
        .count          (count),
        .search_error   (search_error)
    );

    // the integrator reaches the deck through dac alone, and the register block's inputs stay inside
    logic unused;
    assign unused = ^{integ, fail_cause, count, search_error};

endmodule
