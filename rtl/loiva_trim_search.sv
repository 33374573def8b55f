// Loiva sampler trim search

module loiva_trim_search (
    input  logic        clk,
    input  logic        rstn,
    input  logic        start,
    input  logic        samp,
    input  logic [7:0]  samples,
    input  logic [11:0] settle_cycles,
    output logic        busy,
    output logic        done,
    output logic        end_code,
    output logic [6:0]  trim
);

    // Offset binary, so the search runs on an unsigned code; trim is its two's complement.
    logic [6:0]  code;
    logic [6:0]  trial_bit;
    logic [11:0] wait_count;
    logic [7:0]  sample_count;
    logic [8:0]  ones;
    logic        settling;
    logic        majority;
    logic [6:0]  decided;

    assign trim = code ^ 7'h40;

    // A positive trim raises the sampler's threshold, so a majority of ones keeps the trial bit.
    assign majority = {ones, 1'b0} > {2'b0, samples};
    assign decided  = majority ? code : (code & ~trial_bit);

    // successive approximation
    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            code         <= 7'h40;
            trial_bit    <= '0;
            wait_count   <= '0;
            sample_count <= '0;
            ones         <= '0;
            settling     <= 1'b0;
            busy         <= 1'b0;
            done         <= 1'b0;
            end_code     <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                code         <= 7'h40;
                trial_bit    <= 7'h40;
                wait_count   <= settle_cycles;
                sample_count <= '0;
                ones         <= '0;
                settling     <= 1'b1;
                busy         <= 1'b1;
            end else if (busy) begin
                if (settling) begin
                    if (wait_count == '0) settling <= 1'b0;
                    else wait_count <= wait_count - 12'd1;
                end else if (sample_count != samples) begin
                    sample_count <= sample_count + 8'd1;
                    ones         <= ones + {8'd0, samp};
                end else if (trial_bit == 7'd1) begin
                    code     <= decided;
                    end_code <= (decided == 7'h00) || (decided == 7'h7f);
                    busy     <= 1'b0;
                    done     <= 1'b1;
                end else begin
                    code         <= decided | (trial_bit >> 1);
                    trial_bit    <= trial_bit >> 1;
                    wait_count   <= settle_cycles;
                    sample_count <= '0;
                    ones         <= '0;
                    settling     <= 1'b1;
                end
            end
        end
    end

endmodule
