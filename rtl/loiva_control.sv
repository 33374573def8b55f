// Loiva control with its register port

module loiva_control (
    input  logic        clk,         // pclk, clk62
    input  logic        rstn,        // presetn
    input  logic        samp,
    input  logic        quad,
    input  logic        div62,

    // APB3 register port
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [5:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready,
    output logic        pslverr,

    output logic [3:0]  band,
    output logic [7:0]  dac,
    output logic [6:0]  trim,
    output logic        bias_en,
    output logic        osc_en,
    output logic        inj_en,
    output logic        samp_en,
    output logic        tspc_en,
    output logic        lock,
    output logic        lol,

    // status on pins for observation
    output logic [2:0]  state,
    output logic        steady,
    output logic        fail,
    output logic        lol_cause
);

    logic        run;
    logic        skip_search;
    logic        track_en;
    logic        lol_clear;
    logic [3:0]  preset_band;
    logic [7:0]  preset_dac;
    logic [6:0]  preset_trim;
    logic [4:0]  preset_en;
    logic [15:0] bias_cycles;
    logic [7:0]  trim_samples;
    logic [11:0] settle_cycles;
    logic [15:0] count_window;
    logic [7:0]  band_tolerance;
    logic [7:0]  fail_tolerance;
    logic [11:0] inject_cycles;
    logic [11:0] step_cycles;
    logic [19:0] centre_limit;
    logic [7:0]  lock_samples;
    logic [4:0]  lock_windows;
    logic [7:0]  lock_balance;
    logic [11:0] end_hold;
    logic [18:0] integ;
    logic [2:0]  fail_cause;
    logic [17:0] count;
    logic [17:0] search_error;

    loiva_apb registers (
        .clk            (clk),
        .rstn           (rstn),
        .psel           (psel),
        .penable        (penable),
        .pwrite         (pwrite),
        .paddr          (paddr),
        .pwdata         (pwdata),
        .prdata         (prdata),
        .pready         (pready),
        .pslverr        (pslverr),
        .run            (run),
        .skip_search    (skip_search),
        .track_en       (track_en),
        .lol_clear      (lol_clear),
        .preset_band    (preset_band),
        .preset_dac     (preset_dac),
        .preset_trim    (preset_trim),
        .preset_en      (preset_en),
        .bias_cycles    (bias_cycles),
        .trim_samples   (trim_samples),
        .settle_cycles  (settle_cycles),
        .count_window   (count_window),
        .band_tolerance (band_tolerance),
        .fail_tolerance (fail_tolerance),
        .inject_cycles  (inject_cycles),
        .step_cycles    (step_cycles),
        .centre_limit   (centre_limit),
        .lock_samples   (lock_samples),
        .lock_windows   (lock_windows),
        .lock_balance   (lock_balance),
        .end_hold       (end_hold),
        .state          (state),
        .lock           (lock),
        .steady         (steady),
        .lol            (lol),
        .lol_cause      (lol_cause),
        .fail           (fail),
        .fail_cause     (fail_cause),
        .band           (band),
        .integ          (integ),
        .trim           (trim),
        .count          (count),
        .search_error   (search_error)
    );

    loiva_logic logic_core (
        .clk            (clk),
        .rstn           (rstn),
        .samp           (samp),
        .quad           (quad),
        .div62          (div62),
        .run            (run),
        .skip_search    (skip_search),
        .lol_clear      (lol_clear),
        .bias_cycles    (bias_cycles),
        .trim_samples   (trim_samples),
        .settle_cycles  (settle_cycles),
        .count_window   (count_window),
        .band_tolerance (band_tolerance),
        .fail_tolerance (fail_tolerance),
        .inject_cycles  (inject_cycles),
        .step_cycles    (step_cycles),
        .centre_limit   (centre_limit),
        .lock_samples   (lock_samples),
        .lock_windows   (lock_windows),
        .lock_balance   (lock_balance),
        .end_hold       (end_hold),
        .track_en       (track_en),
        .preset_band    (preset_band),
        .preset_dac     (preset_dac),
        .preset_trim    (preset_trim),
        .preset_en      (preset_en),
        .band           (band),
        .dac            (dac),
        .trim           (trim),
        .bias_en        (bias_en),
        .osc_en         (osc_en),
        .inj_en         (inj_en),
        .samp_en        (samp_en),
        .tspc_en        (tspc_en),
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

endmodule
