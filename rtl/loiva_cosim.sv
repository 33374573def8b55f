// Loiva logic for d_cosim

// One vector each way, since the ngspice Verilator shim would otherwise list
// the ports in its own order. The shim shifts an int, so a vector holds at
// most 32 bits, and only the low byte of the integrator fits beside the codes.
// In the d_cosim instance the first node is the most significant bit.
//
// inputs   bits   outputs  bits
// clk      28     band     31:28
// rstn     27     dac      27:20
// samp     26     trim     19:13
// quad     25     tspc_en  12
// track_en 24     samp_en  11
// band     23:20  inj_en   10
// dac      19:12  osc_en   9
// trim     11:5   bias_en  8
// enables  4:0    integ    7:0 (bits 7:0 of the integrator)

module loiva_cosim (
    input  logic [28:0] inputs,
    output logic [31:0] outputs
);

    logic [18:0] integ;
    logic [2:0]  state;
    logic        lock;
    logic        lol;
    logic        lol_cause;
    logic        steady;
    logic        fail;

    // Forced codes only: the sequencer stays idle, so its lengths are never read.
    loiva_logic logic_core (
        .clk            (inputs[28]),
        .rstn           (inputs[27]),
        .samp           (inputs[26]),
        .quad           (inputs[25]),
        .div62          (1'b0),
        .run            (1'b0),
        .skip_search    (1'b0),
        .lol_clear      (1'b0),
        .bias_cycles    (16'd0),
        .trim_samples   (8'd0),
        .settle_cycles  (12'd0),
        .count_window   (16'd0),
        .band_tolerance (8'd0),
        .fail_tolerance (8'd0),
        .inject_cycles  (12'd0),
        .step_cycles    (12'd0),
        .centre_limit   (20'd0),
        .lock_samples   (8'd0),
        .lock_windows   (5'd0),
        .lock_balance   (8'd0),
        .end_hold       (12'd0),
        .track_en       (inputs[24]),
        .preset_band    (inputs[23:20]),
        .preset_dac     (inputs[19:12]),
        .preset_trim    (inputs[11:5]),
        .preset_en      (inputs[4:0]),
        .band           (outputs[31:28]),
        .dac            (outputs[27:20]),
        .trim           (outputs[19:13]),
        .tspc_en        (outputs[12]),
        .samp_en        (outputs[11]),
        .inj_en         (outputs[10]),
        .osc_en         (outputs[9]),
        .bias_en        (outputs[8]),
        .integ          (integ),
        .state          (state),
        .lock           (lock),
        .lol            (lol),
        .lol_cause      (lol_cause),
        .steady         (steady),
        .fail           (fail)
    );

    assign outputs[7:0] = integ[7:0];

    // outputs without a d_cosim bit
    logic unused;
    assign unused = ^{integ[18:8], state, lock, lol, lol_cause, steady, fail};

endmodule
