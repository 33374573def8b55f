// Loiva lock and end detectors

module loiva_lock_detect (
    input  logic        clk,
    input  logic        rstn,
    input  logic        enable,
    input  logic        error,
    input  logic        quad,
    input  logic        at_end,
    input  logic [7:0]  lock_samples,
    input  logic [4:0]  lock_windows,
    input  logic [7:0]  lock_balance,
    input  logic [11:0] end_hold,
    output logic        slip,
    output logic        steady,
    output logic        lock,
    output logic        end_held
);

    logic       active;
    logic       quad_previous;
    logic       window_slip;
    logic [7:0] sample_count;
    logic [7:0] ones;
    logic [4:0] steady_windows;
    logic [4:0] lock_windows_seen;
    logic [8:0] ones_now;
    logic [9:0] imbalance;
    logic [11:0] end_count;

    // A quad flip is a slip between the two lock points.
    assign slip = active && enable && (quad != quad_previous);

    // |ones - zeros| over the window
    assign ones_now  = {1'b0, ones} + {8'd0, error};
    assign imbalance = ({ones_now, 1'b0} >= {2'b0, lock_samples})
                     ? ({ones_now, 1'b0} - {2'b0, lock_samples})
                     : ({2'b0, lock_samples} - {ones_now, 1'b0});

    // Registered, so that a length from the register block never reaches the outputs directly.
    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            steady <= 1'b0;
            lock   <= 1'b0;
        end else begin
            steady <= enable && !slip && steady_windows >= lock_windows;
            lock   <= enable && !slip && lock_windows_seen >= lock_windows;
        end
    end

    // windows of samples
    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            active            <= 1'b0;
            quad_previous     <= 1'b0;
            window_slip       <= 1'b0;
            sample_count      <= '0;
            ones              <= '0;
            steady_windows    <= '0;
            lock_windows_seen <= '0;
        end else if (!enable) begin
            active            <= 1'b0;
            quad_previous     <= quad;
            window_slip       <= 1'b0;
            sample_count      <= '0;
            ones              <= '0;
            steady_windows    <= '0;
            lock_windows_seen <= '0;
        end else begin
            active        <= 1'b1;
            quad_previous <= quad;
            if (slip) begin
                steady_windows    <= '0;
                lock_windows_seen <= '0;
            end
            if (sample_count + 8'd1 >= lock_samples) begin
                sample_count <= '0;
                ones         <= '0;
                window_slip  <= 1'b0;
                if (!(window_slip || slip)) begin
                    if (!steady) steady_windows <= steady_windows + 5'd1;
                    // Once locked, only a slip drops lock: a bang-bang loop in lock can leave an
                    // odd window unbalanced when nothing breaks up its limit cycle.
                    if (imbalance <= {2'b0, lock_balance}) begin
                        if (!lock) lock_windows_seen <= lock_windows_seen + 5'd1;
                    end else if (!lock) begin
                        lock_windows_seen <= '0;
                    end
                end
            end else begin
                sample_count <= sample_count + 8'd1;
                ones         <= ones_now[7:0];
                window_slip  <= window_slip || slip;
            end
        end
    end

    // DAC end held
    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            end_count <= '0;
            end_held  <= 1'b0;
        end else if (!enable || !at_end) begin
            end_count <= '0;
            end_held  <= 1'b0;
        end else if (end_count + 12'd1 >= end_hold) begin
            end_held <= 1'b1;
        end else begin
            end_count <= end_count + 12'd1;
        end
    end

endmodule
