// Loiva control logic

module loiva_logic (
    input  logic        clk,
    input  logic        rstn,
    input  logic        samp,
    input  logic        quad,
    input  logic        div62,

    // control and lengths, later from the register block
    input  logic        run,
    input  logic        skip_search, // start from preset_band and preset_dac
    input  logic        lol_clear,
    input  logic [15:0] bias_cycles,
    input  logic [7:0]  trim_samples,
    input  logic [11:0] settle_cycles,
    input  logic [15:0] count_window,
    input  logic [7:0]  band_tolerance,
    input  logic [7:0]  fail_tolerance,
    input  logic [11:0] inject_cycles,
    input  logic [11:0] step_cycles,
    input  logic [19:0] centre_limit,
    input  logic [7:0]  lock_samples,
    input  logic [4:0]  lock_windows,
    input  logic [7:0]  lock_balance,
    input  logic [11:0] end_hold,

    // forced codes, used while run is low, and the start of a skipped search
    input  logic        track_en,
    input  logic [3:0]  preset_band,
    input  logic [7:0]  preset_dac,
    input  logic [6:0]  preset_trim,
    input  logic [4:0]  preset_en,   // {tspc, samp, inj, osc, bias}

    output logic [3:0]  band,
    output logic [7:0]  dac,
    output logic [6:0]  trim,
    output logic        bias_en,
    output logic        osc_en,
    output logic        inj_en,
    output logic        samp_en,
    output logic        tspc_en,
    output logic [18:0] integ,
    output logic [2:0]  state,
    output logic        lock,
    output logic        lol,
    output logic        lol_cause,
    output logic        steady,
    output logic        fail,
    output logic [2:0]  fail_cause,
    output logic [17:0] count,       // last window's div62 edges
    output logic [17:0] search_error
);

    logic        samp_q;
    logic        quad_q;
    logic        error;
    logic [7:0]  dither_code;
    logic        tracking;
    logic [7:0]  load_code;
    logic        load_half;
    logic        count_start;
    logic        count_busy;
    logic        count_done;
    logic [17:0] count_value;
    logic        trim_start;
    logic        trim_busy;
    logic        trim_done;
    logic        trim_end_code;
    logic [6:0]  search_trim;
    logic        slip;
    logic        end_held;
    logic        detect;
    logic        detector_lock;
    logic        at_end;
    logic        sequence_track;
    logic [3:0]  sequence_band;
    logic [7:0]  sequence_code;
    logic        sequence_half;
    logic [4:0]  sequence_enables;
    logic [1:0]  primed;

    // sampler decisions
    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            samp_q <= 1'b0;
            quad_q <= 1'b0;
        end else begin
            samp_q <= samp;
            quad_q <= quad;
        end
    end

    // Sign of the detuning at either lock point.
    assign error = samp_q ^ quad_q;

    loiva_sequencer sequencer (
        .clk            (clk),
        .rstn           (rstn),
        .run            (run),
        .skip_search    (skip_search),
        .skip_band      (preset_band),
        .skip_code      (preset_dac),
        .quad           (quad_q),
        .lol_clear      (lol_clear),
        .bias_cycles    (bias_cycles),
        .settle_cycles  (settle_cycles),
        .count_window   (count_window),
        .band_tolerance (band_tolerance),
        .fail_tolerance (fail_tolerance),
        .inject_cycles  (inject_cycles),
        .step_cycles    (step_cycles),
        .centre_limit   (centre_limit),
        .count_start    (count_start),
        .count_done     (count_done),
        .count_value    (count_value),
        .trim_start     (trim_start),
        .trim_done      (trim_done),
        .trim_end_code  (trim_end_code),
        .slip           (slip),
        .steady         (steady),
        .end_held       (end_held),
        .detect         (detect),
        .state          (state),
        .band           (sequence_band),
        .code           (sequence_code),
        .half           (sequence_half),
        .enables        (sequence_enables),
        .track          (sequence_track),
        .fail           (fail),
        .lol            (lol),
        .lol_cause      (lol_cause),
        .fail_cause     (fail_cause),
        .search_error   (search_error)
    );

    loiva_edge_counter #(.Width(18)) edge_counter (
        .clk    (clk),
        .rstn   (rstn),
        .div62  (div62),
        .start  (count_start),
        .window (count_window),
        .busy   (count_busy),
        .done   (count_done),
        .count  (count_value)
    );

    loiva_trim_search trim_search (
        .clk           (clk),
        .rstn          (rstn),
        .start         (trim_start),
        .samp          (samp_q),
        .samples       (trim_samples),
        .settle_cycles (settle_cycles),
        .busy          (trim_busy),
        .done          (trim_done),
        .end_code      (trim_end_code),
        .trim          (search_trim)
    );

    loiva_lock_detect lock_detect (
        .clk          (clk),
        .rstn         (rstn),
        .enable       (detect),
        .error        (error),
        .quad         (quad_q),
        .at_end       (at_end),
        .lock_samples (lock_samples),
        .lock_windows (lock_windows),
        .lock_balance (lock_balance),
        .end_hold     (end_hold),
        .slip         (slip),
        .steady       (steady),
        .lock         (detector_lock),
        .end_held     (end_held)
    );

    // The integrator loads its code on the first edge and the sigma-delta on the second, so
    // tracking waits for both and a forced run may raise track_en from the start.
    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) primed <= '0;
        else primed <= {primed[0], 1'b1};
    end

    // tracking from the sequencer, or from track_en with forced codes
    assign tracking  = (run ? sequence_track : track_en) && primed[1];
    assign load_code = run ? sequence_code : preset_dac;
    assign load_half = run && sequence_half;
    assign at_end    = sequence_track && (integ[18:11] == 8'd0 || integ[18:11] == 8'd255);
    assign lock      = detector_lock && sequence_track;

    loiva_track track (
        .clk        (clk),
        .rstn       (rstn),
        .track_en   (tracking),
        .error      (error),
        .preset_dac (load_code),
        .preset_half (load_half),
        .integ      (integ)
    );

    loiva_sigma_delta sigma_delta (
        .clk   (clk),
        .rstn  (rstn),
        .value (integ),
        .code  (dither_code)
    );

    // Combinational so that forced codes are right before the first clock edge.
    assign dac  = (tracking || load_half) ? dither_code : load_code;
    assign band = run ? sequence_band : preset_band;
    assign trim = run ? search_trim : preset_trim;
    assign {tspc_en, samp_en, inj_en, osc_en, bias_en} = run ? sequence_enables : preset_en;

    assign count = count_value;

    // busy flags are for the register block
    logic unused;
    assign unused = count_busy ^ trim_busy;

endmodule
