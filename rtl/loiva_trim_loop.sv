// Loiva sampler threshold loop

module loiva_trim_loop (
    input  logic       clk,
    input  logic       rstn,
    input  logic       enable,
    input  logic       decide,       // a normal decision this cycle
    input  logic       samp,
    input  logic [6:0] start,        // two's complement
    output logic [6:0] trim          // two's complement
);

    // The trim moves a sixteenth of a code a decision, not a whole code. A bare up/down trim
    // sees each change two decisions late, so it swings over two to three codes, about 4 mV peak
    // to peak at 2 mV a code, while a gated frame at 0.5 MHz of detuning moves the held voltage
    // only about 5 mV. With the fraction the trim rests on the two codes either side of the
    // normal frames' held voltage.
    logic [10:0] level;              // offset binary, 7 integer and 4 fraction bits

    assign trim = level[10:4] ^ 7'h40;

    // A one raises the threshold. The level starts half a code above the start code, so
    // that the first decision of either sign leaves the code where it was.
    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            level <= {7'h40, 4'h8};
        end else if (!enable) begin
            level <= {start ^ 7'h40, 4'h8};
        end else if (decide && samp) begin
            if (level != '1) level <= level + 11'd1;
        end else if (decide) begin
            if (level != '0) level <= level - 11'd1;
        end
    end

endmodule
