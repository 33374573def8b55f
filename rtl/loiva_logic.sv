// Loiva control logic

module loiva_logic (
    input  logic        clk,
    input  logic        rstn,
    input  logic        samp,
    input  logic        quad,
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
    output logic [18:0] integ
);

    logic       samp_q;
    logic       quad_q;
    logic       error;
    logic [7:0] dither_code;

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

    loiva_track track (
        .clk        (clk),
        .rstn       (rstn),
        .track_en   (track_en),
        .error      (error),
        .preset_dac (preset_dac),
        .integ      (integ)
    );

    loiva_sigma_delta sigma_delta (
        .clk   (clk),
        .rstn  (rstn),
        .value (integ),
        .code  (dither_code)
    );

    // Combinational so that the code is right before the first clock edge.
    assign dac  = track_en ? dither_code : preset_dac;
    assign band = preset_band;
    assign trim = preset_trim;
    assign {tspc_en, samp_en, inj_en, osc_en, bias_en} = preset_en;

endmodule
