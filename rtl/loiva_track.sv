// Loiva tracking integrator

module loiva_track (
    input  logic        clk,
    input  logic        rstn,
    input  logic        track_en,
    input  logic        error,       // 1: oscillator above 24 x fref
    input  logic [7:0]  preset_dac,
    input  logic        preset_half,
    output logic [18:0] integ        // 8 integer, 11 fraction bits
);

    localparam logic [18:0] Top = '1;

    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            integ <= '0;
        end else if (!track_en) begin
            integ <= {preset_dac, preset_half, 10'b0};
        end else if (error) begin
            if (integ != '0) integ <= integ - 19'd1;
        end else begin
            if (integ != Top) integ <= integ + 19'd1;
        end
    end

endmodule
