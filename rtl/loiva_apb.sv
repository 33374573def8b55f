// Loiva APB register block

module loiva_apb (
    input  logic        clk,
    input  logic        rstn,

    // APB3 slave
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [5:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // control
    output logic        run,
    output logic        skip_search,
    output logic        track_en,
    output logic        lol_clear,
    output logic [3:0]  preset_band,
    output logic [7:0]  preset_dac,
    output logic [6:0]  preset_trim,
    output logic [4:0]  preset_en,

    // lengths
    output logic [15:0] bias_cycles,
    output logic [7:0]  trim_samples,
    output logic [11:0] settle_cycles,
    output logic [15:0] count_window,
    output logic [7:0]  band_tolerance,
    output logic [7:0]  fail_tolerance,
    output logic [11:0] inject_cycles,
    output logic [11:0] step_cycles,
    output logic [19:0] centre_limit,
    output logic [7:0]  lock_samples,
    output logic [4:0]  lock_windows,
    output logic [7:0]  lock_balance,
    output logic [11:0] end_hold,

    // status
    input  logic [2:0]  state,
    input  logic        lock,
    input  logic        steady,
    input  logic        lol,
    input  logic        lol_cause,
    input  logic        fail,
    input  logic [2:0]  fail_cause,
    input  logic [3:0]  band,
    input  logic [18:0] integ,
    input  logic [6:0]  trim,
    input  logic [17:0] count,
    input  logic [17:0] search_error
);

    localparam logic [5:0] Control         = 6'h00;
    localparam logic [5:0] Force           = 6'h02;
    localparam logic [5:0] ForceTrim       = 6'h04;
    localparam logic [5:0] BiasCycles      = 6'h08;
    localparam logic [5:0] TrimSamples     = 6'h0a;
    localparam logic [5:0] SettleCycles    = 6'h0c;
    localparam logic [5:0] CountWindow     = 6'h0e;
    localparam logic [5:0] Tolerance       = 6'h10;
    localparam logic [5:0] InjectCycles    = 6'h12;
    localparam logic [5:0] StepCycles      = 6'h14;
    localparam logic [5:0] CentreLimitLow  = 6'h16;
    localparam logic [5:0] CentreLimitHigh = 6'h18;
    localparam logic [5:0] LockWindow      = 6'h1a;
    localparam logic [5:0] LockBalance     = 6'h1c;
    localparam logic [5:0] EndHold         = 6'h1e;
    localparam logic [5:0] Status          = 6'h20;
    localparam logic [5:0] Band            = 6'h22;
    localparam logic [5:0] IntegInteger    = 6'h24;
    localparam logic [5:0] IntegFraction   = 6'h26;
    localparam logic [5:0] Trim            = 6'h28;
    localparam logic [5:0] CountLow        = 6'h2a;
    localparam logic [5:0] CountHigh       = 6'h2c;
    localparam logic [5:0] SearchError     = 6'h2e;

    logic        access;
    logic        write;
    logic        read;
    logic        mapped;
    logic [10:0] fraction_held;
    logic [1:0]  count_high_held;
    logic [15:0] error_saturated;
    logic [15:0] limit_low;
    logic [3:0]  limit_high;
    logic [7:0]  integer_part;
    logic [15:0] count_low;
    logic [15:0] read_data;

    assign access = psel && penable;
    assign write  = access && pwrite;
    assign read   = access && !pwrite;

    always_comb begin
        case (paddr)
            Control, Force, ForceTrim, BiasCycles, TrimSamples, SettleCycles, CountWindow, Tolerance,
            InjectCycles, StepCycles, CentreLimitLow, CentreLimitHigh, LockWindow, LockBalance, EndHold,
            Status, Band, IntegInteger, IntegFraction, Trim, CountLow, CountHigh, SearchError:
                mapped = 1'b1;
            default:
                mapped = 1'b0;
        endcase
    end

    // Zero wait states; an address outside the map ends its transfer with an error.
    assign pready  = 1'b1;
    assign pslverr = access && !mapped;

    // writable registers
    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            run            <= 1'b0;
            skip_search    <= 1'b0;
            track_en       <= 1'b0;
            preset_en      <= '0;
            preset_band    <= '0;
            preset_dac     <= 8'd128;
            preset_trim    <= '0;
            bias_cycles    <= 16'd256;
            trim_samples   <= 8'd64;
            settle_cycles  <= 12'd32;
            count_window   <= 16'd6144;
            band_tolerance <= 8'd2;
            fail_tolerance <= 8'd4;
            inject_cycles  <= 12'd64;
            step_cycles    <= 12'd128;
            centre_limit   <= 20'd65536;
            lock_samples   <= 8'd64;
            lock_windows   <= 5'd16;
            lock_balance   <= 8'd16;
            end_hold       <= 12'd1024;
        end else if (write) begin
            case (paddr)
                Control: begin
                    run         <= pwdata[0];
                    skip_search <= pwdata[1];
                    track_en    <= pwdata[2];
                    preset_en   <= pwdata[12:8];
                end
                Force: begin
                    preset_dac  <= pwdata[7:0];
                    preset_band <= pwdata[11:8];
                end
                ForceTrim:       preset_trim          <= pwdata[6:0];
                BiasCycles:      bias_cycles          <= pwdata;
                TrimSamples:     trim_samples         <= pwdata[7:0];
                SettleCycles:    settle_cycles        <= pwdata[11:0];
                CountWindow:     count_window         <= pwdata;
                Tolerance: begin
                    band_tolerance <= pwdata[7:0];
                    fail_tolerance <= pwdata[15:8];
                end
                InjectCycles:    inject_cycles        <= pwdata[11:0];
                StepCycles:      step_cycles          <= pwdata[11:0];
                CentreLimitLow:  centre_limit[15:0]   <= pwdata;
                CentreLimitHigh: centre_limit[19:16]  <= pwdata[3:0];
                LockWindow: begin
                    lock_samples <= pwdata[7:0];
                    lock_windows <= pwdata[12:8];
                end
                LockBalance:     lock_balance         <= pwdata[7:0];
                EndHold:         end_hold             <= pwdata[11:0];
                default: begin
                end
            endcase
        end
    end

    // A read of the integer part holds the fraction, and a read of the low count word holds the
    // high one, so that a pair of reads returns one value although the integrator moves every clock.
    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            fraction_held   <= '0;
            count_high_held <= '0;
        end else if (read) begin
            if (paddr == IntegInteger) fraction_held <= integ[10:0];
            if (paddr == CountLow) count_high_held <= count[17:16];
        end
    end

    // The sequencer clears lol on the edge that ends a read of STATUS, after the read has seen it.
    assign lol_clear = read && paddr == Status;

    assign error_saturated = (search_error[17:16] != 2'd0) ? 16'hffff : search_error[15:0];
    assign limit_low       = centre_limit[15:0];
    assign limit_high      = centre_limit[19:16];
    assign integer_part    = integ[18:11];
    assign count_low       = count[15:0];

    always_comb begin
        case (paddr)
            Control:         read_data = {3'd0, preset_en, 5'd0, track_en, skip_search, run};
            Force:           read_data = {4'd0, preset_band, preset_dac};
            ForceTrim:       read_data = {9'd0, preset_trim};
            BiasCycles:      read_data = bias_cycles;
            TrimSamples:     read_data = {8'd0, trim_samples};
            SettleCycles:    read_data = {4'd0, settle_cycles};
            CountWindow:     read_data = count_window;
            Tolerance:       read_data = {fail_tolerance, band_tolerance};
            InjectCycles:    read_data = {4'd0, inject_cycles};
            StepCycles:      read_data = {4'd0, step_cycles};
            CentreLimitLow:  read_data = limit_low;
            CentreLimitHigh: read_data = {12'd0, limit_high};
            LockWindow:      read_data = {3'd0, lock_windows, lock_samples};
            LockBalance:     read_data = {8'd0, lock_balance};
            EndHold:         read_data = {4'd0, end_hold};
            Status:          read_data = {1'b0, fail_cause, fail, 1'b0, lol_cause, lol, 2'd0, steady, lock,
                                          1'b0, state};
            Band:            read_data = {12'd0, band};
            IntegInteger:    read_data = {8'd0, integer_part};
            IntegFraction:   read_data = {5'd0, fraction_held};
            Trim:            read_data = {9'd0, trim};
            CountLow:        read_data = count_low;
            CountHigh:       read_data = {14'd0, count_high_held};
            SearchError:     read_data = error_saturated;
            default:         read_data = '0;
        endcase
    end

    // prdata is zero outside a read, so that the bus carries no register value when idle.
    assign prdata = read ? read_data : '0;

endmodule
