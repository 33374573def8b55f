// Loiva start-up sequencer

module loiva_sequencer (
    input  logic        clk,
    input  logic        rstn,
    input  logic        run,
    input  logic        skip_search,
    input  logic [3:0]  skip_band,
    input  logic [7:0]  skip_code,
    input  logic        quad,
    input  logic        lol_clear,

    // lengths and limits, in clk62 cycles or divider counts
    input  logic [15:0] bias_cycles,
    input  logic [11:0] settle_cycles,
    input  logic [15:0] count_window,
    input  logic [7:0]  band_tolerance,
    input  logic [7:0]  fail_tolerance,
    input  logic [11:0] inject_cycles,
    input  logic [11:0] step_cycles,
    input  logic [19:0] centre_limit,

    // divider edge counter
    output logic        count_start,
    input  logic        count_done,
    input  logic [17:0] count_value,

    // trim search
    output logic        trim_start,
    input  logic        trim_done,
    input  logic        trim_end_code,

    // detectors
    input  logic        slip,
    input  logic        steady,
    input  logic        end_held,
    output logic        detect,

    output logic [2:0]  state,
    output logic [3:0]  band,
    output logic [7:0]  code,
    output logic        half,        // half a code above code, dithered
    output logic [4:0]  enables,     // {tspc, samp, inj, osc, bias}
    output logic        track,
    output logic        fail,
    output logic        lol,
    output logic        lol_cause,   // 1: DAC end, 0: slip
    output logic [2:0]  fail_cause,  // 1: band, 2: centre limit, 3: DAC end in CENTRE, 4: trim end
    output logic [17:0] search_error // least |count - window| of the last band search
);

    localparam logic [2:0] Idle   = 3'd0;
    localparam logic [2:0] Bias   = 3'd1;
    localparam logic [2:0] Trim   = 3'd2;
    localparam logic [2:0] Band   = 3'd3;
    localparam logic [2:0] Inject = 3'd4;
    localparam logic [2:0] Centre = 3'd5;
    localparam logic [2:0] Track  = 3'd6;
    localparam logic [2:0] Fail   = 3'd7;

    // band search stages
    localparam logic [1:0] SearchBank      = 2'd0;
    localparam logic [1:0] SearchNeighbour = 2'd1;
    localparam logic [1:0] SearchCode      = 2'd2;

    // centre phases
    localparam logic [2:0] CentreSettle = 3'd0;
    localparam logic [2:0] CentreSweep  = 3'd1;
    localparam logic [2:0] CentreMiddle = 3'd4;
    localparam logic [2:0] CentreTrim   = 3'd5;

    // fail causes
    localparam logic [2:0] FailBand   = 3'd1;
    localparam logic [2:0] FailLimit  = 3'd2;
    localparam logic [2:0] FailDacEnd = 3'd3;
    localparam logic [2:0] FailTrim   = 3'd4;

    logic [15:0] timer;
    logic        counting;
    logic [1:0]  search;
    logic [3:0]  band_bit;
    logic [7:0]  code_bit;
    logic        kept_any;
    logic [17:0] upper_error;
    logic [3:0]  other_band;
    logic        other_pending;
    logic [3:0]  best_band;
    logic [7:0]  best_code;
    logic [17:0] best_error;
    logic [2:0]  centre_phase;
    logic        centre_down;
    logic [7:0]  start_code;
    logic [7:0]  upper_code;
    logic [19:0] centre_count;
    logic        quad_reference;

    logic signed [18:0] difference;
    logic [17:0]        magnitude;
    logic [3:0]         bank_kept;
    logic [7:0]         code_kept;
    logic [8:0]         middle_sum;
    logic [7:0]         middle_code;
    logic               middle_half;
    logic               code_at_end;
    logic [7:0]         code_next;
    logic               better;
    logic [17:0]        least_error;

    // count against the window, which is the count at exactly 24 x fref
    assign difference  = $signed({1'b0, count_value}) - $signed({3'b0, count_window});
    assign magnitude   = difference[18] ? 18'(-difference) : difference[17:0];

    // A higher band lowers the frequency and a higher code raises it.
    assign bank_kept   = difference[18] ? (band & ~band_bit) : band;
    assign code_kept   = (difference > 0) ? (code & ~code_bit) : code;
    assign middle_sum  = {1'b0, upper_code} + {1'b0, code};
    assign middle_code = 8'(middle_sum >> 1);
    assign code_at_end = centre_down ? code == 8'd0 : code == 8'd255;
    assign code_next   = centre_down ? code - 8'd1 : code + 8'd1;
    assign better      = magnitude < best_error;
    assign least_error = better ? magnitude : best_error;

    assign fail         = state == Fail;
    assign search_error = best_error;
    assign track  = state == Track;
    assign detect = (state == Track)
                 || (state == Centre && (centre_phase == CentreMiddle || centre_phase == CentreTrim));

    // The midpoint can fall between two codes, so the DAC dithers from the midpoint on.
    assign half = middle_half && state == Centre
               && (centre_phase == CentreMiddle || centre_phase == CentreTrim);

    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            state          <= Idle;
            timer          <= '0;
            counting       <= 1'b0;
            search         <= SearchBank;
            band_bit       <= '0;
            code_bit       <= '0;
            kept_any       <= 1'b0;
            upper_error    <= '0;
            other_band     <= '0;
            other_pending  <= 1'b0;
            best_band      <= '0;
            best_code      <= '0;
            best_error     <= '1;
            centre_phase   <= CentreSettle;
            centre_down    <= 1'b0;
            start_code     <= '0;
            upper_code     <= '0;
            centre_count   <= '0;
            quad_reference <= 1'b0;
            middle_half    <= 1'b0;
            band           <= '0;
            code           <= 8'd128;
            enables        <= '0;
            count_start    <= 1'b0;
            trim_start     <= 1'b0;
            lol            <= 1'b0;
            lol_cause      <= 1'b0;
            fail_cause     <= '0;
        end else begin
            count_start <= 1'b0;
            trim_start  <= 1'b0;
            if (lol_clear) lol <= 1'b0;

            if (!run) begin
                state      <= Idle;
                enables    <= '0;
                fail_cause <= '0;
            end else begin
                case (state)

                    Idle: begin
                        state   <= Bias;
                        timer   <= bias_cycles;
                        enables <= 5'b00001;
                    end

                    // bias settling, oscillator off
                    Bias: begin
                        if (timer == '0) begin
                            state      <= Trim;
                            enables    <= 5'b01001;
                            trim_start <= 1'b1;
                        end else begin
                            timer <= timer - 16'd1;
                        end
                    end

                    // Sampler offset with both inputs on one node. A skipped search starts from the
                    // given band and code, as if BAND had found them.
                    Trim: begin
                        if (trim_done && skip_search) begin
                            state   <= Inject;
                            enables <= 5'b01111;
                            band    <= skip_band;
                            code    <= skip_code;
                            timer   <= {4'd0, inject_cycles};
                        end else if (trim_done) begin
                            state         <= Band;
                            enables       <= 5'b11011;
                            search        <= SearchBank;
                            band          <= 4'b1000;
                            band_bit      <= 4'b1000;
                            code          <= 8'd128;
                            kept_any      <= 1'b0;
                            other_pending <= 1'b0;
                            best_error    <= '1;
                            counting      <= 1'b0;
                            timer         <= {4'd0, settle_cycles};
                        end
                    end

                    // one settle and one counting window a step
                    Band: begin
                        if (!counting) begin
                            if (timer == '0) begin
                                counting    <= 1'b1;
                                count_start <= 1'b1;
                            end else begin
                                timer <= timer - 16'd1;
                            end
                        end else if (count_done) begin
                            counting <= 1'b0;
                            timer    <= {4'd0, settle_cycles};
                            case (search)

                                // bank search with the DAC at mid-code
                                SearchBank: begin
                                    if (!difference[18]) begin
                                        kept_any    <= 1'b1;
                                        upper_error <= magnitude;
                                    end
                                    if (band_bit != 4'b0001) begin
                                        band_bit <= band_bit >> 1;
                                        band     <= bank_kept | (band_bit >> 1);
                                    end else if (!kept_any && difference[18]) begin
                                        // every band is slow, so the fastest one is searched alone
                                        search   <= SearchCode;
                                        band     <= 4'd0;
                                        code     <= 8'd128;
                                        code_bit <= 8'd128;
                                    end else if (bank_kept == 4'd15) begin
                                        search   <= SearchCode;
                                        band     <= 4'd15;
                                        code     <= 8'd128;
                                        code_bit <= 8'd128;
                                    end else begin
                                        search <= SearchNeighbour;
                                        band   <= bank_kept + 4'd1;
                                    end
                                end

                                // Of the two bands that bracket the target at mid-code, the nearer
                                // one has its code nearer mid-span.
                                SearchNeighbour: begin
                                    search        <= SearchCode;
                                    code          <= 8'd128;
                                    code_bit      <= 8'd128;
                                    other_pending <= 1'b1;
                                    if (upper_error <= magnitude) begin
                                        band       <= band - 4'd1;
                                        other_band <= band;
                                    end else begin
                                        other_band <= band - 4'd1;
                                    end
                                end

                                // DAC search, keeping the best code seen
                                default: begin
                                    if (better) begin
                                        best_error <= magnitude;
                                        best_band  <= band;
                                        best_code  <= code;
                                    end
                                    if (code_bit != 8'd1) begin
                                        code_bit <= code_bit >> 1;
                                        code     <= code_kept | (code_bit >> 1);
                                    end else if (other_pending && least_error > {10'd0, band_tolerance}) begin
                                        other_pending <= 1'b0;
                                        band          <= other_band;
                                        code          <= 8'd128;
                                        code_bit      <= 8'd128;
                                    end else begin
                                        // finish on the best code of either band
                                        if (!better) begin
                                            band <= best_band;
                                            code <= best_code;
                                        end
                                        if (least_error > {10'd0, fail_tolerance}) begin
                                            state      <= Fail;
                                            fail_cause <= FailBand;
                                        end else begin
                                            state   <= Inject;
                                            enables <= 5'b01111;
                                            timer   <= {4'd0, inject_cycles};
                                        end
                                    end
                                end

                            endcase
                        end
                    end

                    // injection on, tracking off
                    Inject: begin
                        if (timer == '0) begin
                            state          <= Centre;
                            centre_phase   <= CentreSettle;
                            centre_down    <= 1'b0;
                            centre_count   <= '0;
                            start_code     <= code;
                            quad_reference <= quad;
                            timer          <= {4'd0, step_cycles};
                        end else begin
                            timer <= timer - 16'd1;
                        end
                    end

                    // lock edges by quad flips, outward from the start code
                    Centre: begin
                        centre_count <= centre_count + 20'd1;
                        if (centre_count >= centre_limit) begin
                            state      <= Fail;
                            fail_cause <= FailLimit;
                        end else begin
                            case (centre_phase)

                                // lock at the start code, at either lock point, then step outward
                                CentreSettle: begin
                                    quad_reference <= quad;
                                    if (timer == '0) begin
                                        centre_phase <= CentreSweep;
                                        timer        <= {4'd0, step_cycles};
                                        if (!code_at_end) code <= code_next;
                                    end else begin
                                        timer <= timer - 16'd1;
                                    end
                                end

                                // up to the upper edge, back to the start code, down to the lower edge
                                CentreSweep: begin
                                    if (quad != quad_reference) begin
                                        if (centre_down) begin
                                            centre_phase <= CentreMiddle;
                                            code         <= middle_code;
                                            middle_half  <= middle_sum[0];
                                        end else begin
                                            centre_phase <= CentreSettle;
                                            centre_down  <= 1'b1;
                                            upper_code   <= code;
                                            code         <= start_code;
                                            timer        <= {4'd0, step_cycles};
                                        end
                                    end else if (timer == '0) begin
                                        // an end code with no slip leaves no edge to find
                                        timer <= {4'd0, step_cycles};
                                        if (!code_at_end) begin
                                            code <= code_next;
                                        end else begin
                                            state      <= Fail;
                                            fail_cause <= FailDacEnd;
                                        end
                                    end else begin
                                        timer <= timer - 16'd1;
                                    end
                                end

                                // wait for lock at the midpoint, then trim there
                                CentreMiddle: begin
                                    if (steady) begin
                                        centre_phase <= CentreTrim;
                                        trim_start   <= 1'b1;
                                    end
                                end

                                default: begin
                                    if (trim_done) begin
                                        if (trim_end_code) begin
                                            state      <= Fail;
                                            fail_cause <= FailTrim;
                                        end else begin
                                            state <= Track;
                                        end
                                    end
                                end

                            endcase
                        end
                    end

                    // loss of lock searches the band again
                    Track: begin
                        if (slip || end_held) begin
                            state         <= Band;
                            lol           <= 1'b1;
                            lol_cause     <= end_held;
                            enables       <= 5'b11011;
                            search        <= SearchBank;
                            band          <= 4'b1000;
                            band_bit      <= 4'b1000;
                            code          <= 8'd128;
                            kept_any      <= 1'b0;
                            other_pending <= 1'b0;
                            best_error    <= '1;
                            counting      <= 1'b0;
                            timer         <= {4'd0, settle_cycles};
                        end
                    end

                    // outputs held until reset or a new run
                    default: begin
                    end

                endcase
            end
        end
    end

endmodule
