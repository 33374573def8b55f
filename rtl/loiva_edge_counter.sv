// Loiva divider edge counter

module loiva_edge_counter #(
    parameter int Width = 18
) (
    input  logic             clk,
    input  logic             rstn,
    input  logic             div62,
    input  logic             start,
    input  logic [15:0]      window,
    output logic             busy,
    output logic             done,
    output logic [Width-1:0] count
);

    logic             divider_reset_meta;
    logic             divider_rstn;
    logic [Width-1:0] divider_binary;
    logic [Width-1:0] divider_gray;
    logic [Width-1:0] gray_meta;
    logic [Width-1:0] gray_sync;
    logic [Width-1:0] edges;
    logic [Width-1:0] gray_decoded;
    logic [Width-1:0] start_edges;
    logic [15:0]      remaining;

    // reset release in the divider domain
    always_ff @(posedge div62 or negedge rstn) begin
        if (!rstn) begin
            divider_reset_meta <= 1'b0;
            divider_rstn       <= 1'b0;
        end else begin
            divider_reset_meta <= 1'b1;
            divider_rstn       <= divider_reset_meta;
        end
    end

    // Gray counter on div62
    // The Gray register changes one bit an edge, so clk samples either the old or the new count.
    always_ff @(posedge div62 or negedge divider_rstn) begin
        if (!divider_rstn) begin
            divider_binary <= '0;
            divider_gray   <= '0;
        end else begin
            divider_binary <= divider_binary + 1'b1;
            divider_gray   <= (divider_binary + 1'b1) ^ ((divider_binary + 1'b1) >> 1);
        end
    end

    // crossing into clk
    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= divider_gray;
            gray_sync <= gray_meta;
        end
    end

    for (genvar bit_index = 0; bit_index < Width; bit_index++) begin : gray_to_binary
        assign gray_decoded[bit_index] = ^gray_sync[Width-1:bit_index];
    end

    // window count
    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            edges       <= '0;
            start_edges <= '0;
            remaining   <= '0;
            busy        <= 1'b0;
            done        <= 1'b0;
            count       <= '0;
        end else begin
            edges <= gray_decoded;
            done  <= 1'b0;
            if (start) begin
                start_edges <= edges;
                remaining   <= window;
                busy        <= 1'b1;
            end else if (busy) begin
                if (remaining <= 16'd1) begin
                    count <= edges - start_edges;
                    busy  <= 1'b0;
                    done  <= 1'b1;
                end
                remaining <= remaining - 16'd1;
            end
        end
    end

endmodule
