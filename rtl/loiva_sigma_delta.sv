// Loiva DAC sigma-delta

module loiva_sigma_delta (
    input  logic        clk,
    input  logic        rstn,
    input  logic [18:0] value,       // 8 integer, 11 fraction bits
    output logic [7:0]  code
);

    logic [10:0] accumulator;
    logic [11:0] sum;
    logic [8:0]  next_code;

    // first-order modulator
    assign sum       = {1'b0, accumulator} + {1'b0, value[10:0]};
    assign next_code = {1'b0, value[18:11]} + {8'b0, sum[11]};

    // Registered so that the DAC switches see one clean edge a cycle.
    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            accumulator <= '0;
            code        <= '0;
        end else begin
            accumulator <= sum[10:0];
            code        <= next_code[8] ? 8'hff : next_code[7:0];
        end
    end

endmodule
