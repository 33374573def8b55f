// Loiva tracking integrator

module loiva_track (
    input  logic        clk,
    input  logic        rstn,
    input  logic        track_en,
    input  logic        update,      // a gated decision this cycle
    input  logic        error,       // 1: oscillator above 24 x fref
    input  logic [6:0]  step,        // fraction LSBs an update
    input  logic [7:0]  preset_dac,
    output logic [18:0] integ        // 8 integer, 11 fraction bits
);

    logic [19:0] lowered;
    logic [19:0] raised;

    assign lowered = {1'b0, integ} - {13'b0, step};
    assign raised  = {1'b0, integ} + {13'b0, step};

    // saturating at zero and at all ones
    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            integ <= '0;
        end else if (!track_en) begin
            integ <= {preset_dac, 11'b0};
        end else if (update && error) begin
            integ <= lowered[19] ? '0 : lowered[18:0];
        end else if (update) begin
            integ <= raised[19] ? '1 : raised[18:0];
        end
    end

endmodule
