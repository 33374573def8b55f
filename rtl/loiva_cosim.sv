// Loiva logic for d_cosim

// One vector each way, since the ngspice Verilator shim would otherwise list
// the ports in its own order. The shim shifts an int, so a vector holds at
// most 32 bits, and only the low byte of the integrator fits beside the codes.
// In the d_cosim instance the first node is the most significant bit.
//
// inputs   bits   outputs  bits
// clk      29     band     31:28
// rstn     28     dac      27:20
// samp     27     trim     19:13
// quad     26     tspc_en  12
// track_en 25     samp_en  11
// band     24:21  inj_en   10
// dac      20:13  osc_en   9
// trim     12:6   bias_en  8
// enables  5:1    integ    7:0 (bits 7:0 of the integrator)
// half     0
//
// The shim fills the vector from its top bit and leaves bits with no node at
// zero, so an instance with the 29 nodes of the wrapper before half runs with
// half low.

module loiva_cosim (
    input  logic [29:0] inputs,
    output logic [31:0] outputs
);

    logic        clk;
    logic        rstn;
    logic        half;
    logic [18:0] integ;
    logic [7:0]  logic_dac;
    logic [2:0]  state;
    logic        lock;
    logic        lol;
    logic        lol_cause;
    logic        steady;
    logic        fail;
    logic [2:0]  fail_cause;
    logic [17:0] count;
    logic [17:0] search_error;
    logic [19:0] raised_sum;
    logic [18:0] raised;
    logic [7:0]  half_code;
    logic [1:0]  primed;

    assign clk  = inputs[29];
    assign rstn = inputs[28];
    assign half = inputs[0];

    // Forced codes only: the sequencer stays idle, so its lengths are never read.
    loiva_logic logic_core (
        .clk            (clk),
        .rstn           (rstn),
        .samp           (inputs[27]),
        .quad           (inputs[26]),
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
        .track_en       (inputs[25]),
        .preset_band    (inputs[24:21]),
        .preset_dac     (inputs[20:13]),
        .preset_trim    (inputs[12:6]),
        .preset_en      (inputs[5:1]),
        .band           (outputs[31:28]),
        .dac            (logic_dac),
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
        .fail           (fail),
        .fail_cause     (fail_cause),
        .count          (count),
        .search_error   (search_error)
    );

    // Half a code above the integrator
    // The logic presets its fraction only from the sequencer, so with half the
    // wrapper adds half a code to the integrator ahead of a sigma-delta of its
    // own, which dithers the DAC between the code and the code above.
    assign raised_sum = {1'b0, integ} + {9'b0, half, 10'b0};
    assign raised     = raised_sum[19] ? '1 : raised_sum[18:0];

    loiva_sigma_delta half_sigma_delta (
        .clk   (clk),
        .rstn  (rstn),
        .value (raised),
        .code  (half_code)
    );

    // The integrator loads the preset on the first edge and the sigma-delta
    // reads it on the second, so the preset code stands until then.
    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) primed <= '0;
        else primed <= {primed[0], 1'b1};
    end

    assign outputs[27:20] = (half && primed[1]) ? half_code : logic_dac;
    assign outputs[7:0]   = integ[7:0];

    // outputs without a d_cosim bit
    logic unused;
    assign unused = ^{integ[18:8], state, lock, lol, lol_cause, steady, fail, fail_cause, count, search_error};

endmodule
