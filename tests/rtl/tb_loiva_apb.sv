// Loiva register block testbench

`timescale 1ns / 1ps

module tb_loiva_apb;

    logic        clk = 1'b0;
    logic        rstn = 1'b0;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [5:0]  paddr = '0;
    logic [15:0] pwdata = '0;
    logic [15:0] prdata;
    logic        pready, pslverr;

    logic        run, skip_search, track_en, lol_clear;
    logic [3:0]  preset_band;
    logic [7:0]  preset_dac;
    logic [6:0]  preset_trim;
    logic [4:0]  preset_en;
    logic [15:0] bias_cycles, count_window;
    logic [7:0]  trim_samples, band_tolerance, fail_tolerance, lock_samples, lock_balance;
    logic [11:0] settle_cycles, inject_cycles, step_cycles, end_hold;
    logic [19:0] centre_limit;
    logic [4:0]  lock_windows;

    logic [2:0]  state = 3'd5;
    logic        lock = 1'b1;
    logic        steady = 1'b0;
    logic        lol;
    logic        lol_cause = 1'b1;
    logic        fail = 1'b0;
    logic [2:0]  fail_cause = 3'd3;
    logic [3:0]  band = 4'd9;
    logic [18:0] integ = {8'd173, 11'h2a5};
    logic [6:0]  trim = 7'h7b;
    logic [17:0] count = 18'h2_17ad;
    logic [17:0] search_error = 18'd37;

    // sticky loss of lock as the sequencer keeps it
    logic        lol_event = 1'b0;

    int failures = 0;
    int clears = 0;

    // writable registers in address order: CONTROL, FORCE, FORCE_TRIM, BIAS_CYCLES, TRIM_SAMPLES,
    // SETTLE_CYCLES, COUNT_WINDOW, TOLERANCE, INJECT_CYCLES, STEP_CYCLES, CENTRE_LIMIT_LOW,
    // CENTRE_LIMIT_HIGH, LOCK_WINDOW, LOCK_BALANCE, END_HOLD
    localparam int Writable = 15;
    logic [5:0]  writable[Writable] = '{6'h00, 6'h02, 6'h04, 6'h08, 6'h0a, 6'h0c, 6'h0e, 6'h10, 6'h12, 6'h14,
                                       6'h16, 6'h18, 6'h1a, 6'h1c, 6'h1e};
    logic [15:0] reset_value[Writable] = '{16'h0000, 16'h0080, 16'h0000, 16'd256, 16'd64, 16'd32, 16'd6144,
                                         16'h0402, 16'd64, 16'd128, 16'h0000, 16'h0001, 16'h1040, 16'd16,
                                         16'd1024};
    logic [15:0] field_mask[Writable] = '{16'h1f07, 16'h0fff, 16'h007f, 16'hffff, 16'h00ff, 16'h0fff, 16'hffff,
                                        16'hffff, 16'h0fff, 16'h0fff, 16'hffff, 16'h000f, 16'h1fff, 16'h00ff,
                                        16'h0fff};

    localparam int ReadOnly = 8;
    logic [5:0] read_only[ReadOnly] = '{6'h20, 6'h22, 6'h24, 6'h26, 6'h28, 6'h2a, 6'h2c, 6'h2e};

    loiva_apb dut (.*);

    always #8 clk = !clk;

    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            lol <= 1'b0;
        end else begin
            if (lol_clear) lol <= 1'b0;
            if (lol_event) lol <= 1'b1;
        end
    end

    always @(posedge clk) clears += lol_clear;

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    // one APB transfer, inputs change at the falling edge; returns prdata and pslverr of the access
    task automatic transfer(input bit write, input logic [5:0] address, input logic [15:0] value,
                            output logic [15:0] data, output logic error);
        @(negedge clk);
        psel    = 1'b1;
        penable = 1'b0;
        pwrite  = write;
        paddr   = address;
        pwdata  = value;
        #1 check(!pslverr && prdata == '0, $sformatf("setup phase at %h drives pslverr or prdata", address));
        @(negedge clk);
        penable = 1'b1;
        #1 check(pready === 1'b1, "pready low");
        data  = prdata;
        error = pslverr;
        @(negedge clk);
        psel    = 1'b0;
        penable = 1'b0;
        #1 check(!pslverr && prdata == '0, "idle bus drives pslverr or prdata");
    endtask

    task automatic write_register(input logic [5:0] address, input logic [15:0] value, input bit error_expected);
        logic [15:0] data;
        logic        error;
        transfer(1'b1, address, value, data, error);
        check(error == error_expected, $sformatf("write %h: pslverr %b", address, error));
    endtask

    task automatic read_register(input logic [5:0] address, output logic [15:0] data, input bit error_expected);
        logic error;
        transfer(1'b0, address, 16'h0, data, error);
        check(error == error_expected, $sformatf("read %h: pslverr %b", address, error));
    endtask

    task automatic expect_read(input logic [5:0] address, input logic [15:0] wanted, input string what);
        logic [15:0] data;
        read_register(address, data, 1'b0);
        check(data == wanted, $sformatf("%s: read %h at %h, not %h", what, data, address, wanted));
    endtask

    function automatic bit is_mapped(input logic [5:0] address);
        foreach (writable[index]) if (writable[index] == address) return 1'b1;
        foreach (read_only[index]) if (read_only[index] == address) return 1'b1;
        return 1'b0;
    endfunction

    initial begin
        logic [15:0] data;
        logic [15:0] pattern;
        int          mapped;
        int          clears_before;

        #20 rstn = 1'b1;

        // reset values, as read and as driven
        foreach (writable[index]) expect_read(writable[index], reset_value[index], "reset value");
        check(!run && !skip_search && !track_en && preset_en == '0, "control not cleared by reset");
        check(preset_band == 4'd0 && preset_dac == 8'd128 && preset_trim == 7'd0, "forced codes at reset");
        check(bias_cycles == 16'd256 && trim_samples == 8'd64 && settle_cycles == 12'd32, "trim lengths at reset");
        check(count_window == 16'd6144 && band_tolerance == 8'd2 && fail_tolerance == 8'd4, "band lengths at reset");
        check(inject_cycles == 12'd64 && step_cycles == 12'd128 && centre_limit == 20'd65536, "centre lengths at reset");
        check(lock_samples == 8'd64 && lock_windows == 5'd16 && lock_balance == 8'd16 && end_hold == 12'd1024,
              "lock lengths at reset");
        $display("reset values read");

        // RW: every bit of each register, with its reserved bits reading zero
        foreach (writable[index]) begin
            foreach (pattern[bit_index]) begin
                pattern = 16'h0001 << bit_index;
                write_register(writable[index], pattern, 1'b0);
                expect_read(writable[index], pattern & field_mask[index], "walking one");
            end
            write_register(writable[index], 16'hffff, 1'b0);
            expect_read(writable[index], field_mask[index], "all ones");
        end

        // each field reaches its output
        write_register(6'h00, 16'h1505, 1'b0);
        check(run && !skip_search && track_en && preset_en == 5'h15, "CONTROL fields");
        write_register(6'h00, 16'h0a02, 1'b0);
        check(!run && skip_search && !track_en && preset_en == 5'h0a, "CONTROL fields, other values");
        write_register(6'h02, 16'h0c5a, 1'b0);
        check(preset_dac == 8'h5a && preset_band == 4'hc, "FORCE fields");
        write_register(6'h04, 16'h0041, 1'b0);
        check(preset_trim == 7'h41, "FORCE_TRIM");
        write_register(6'h08, 16'hbeef, 1'b0);
        check(bias_cycles == 16'hbeef, "BIAS_CYCLES");
        write_register(6'h0a, 16'h00a7, 1'b0);
        check(trim_samples == 8'ha7, "TRIM_SAMPLES");
        write_register(6'h0c, 16'h0321, 1'b0);
        check(settle_cycles == 12'h321, "SETTLE_CYCLES");
        write_register(6'h0e, 16'd1536, 1'b0);
        check(count_window == 16'd1536, "COUNT_WINDOW");
        write_register(6'h10, 16'h0103, 1'b0);
        check(band_tolerance == 8'd3 && fail_tolerance == 8'd1, "TOLERANCE fields");
        write_register(6'h12, 16'h0456, 1'b0);
        check(inject_cycles == 12'h456, "INJECT_CYCLES");
        write_register(6'h14, 16'h0789, 1'b0);
        check(step_cycles == 12'h789, "STEP_CYCLES");
        write_register(6'h16, 16'h1234, 1'b0);
        write_register(6'h18, 16'h0007, 1'b0);
        check(centre_limit == 20'h71234, "CENTRE_LIMIT halves");
        write_register(6'h1a, 16'h0b21, 1'b0);
        check(lock_samples == 8'h21 && lock_windows == 5'h0b, "LOCK_WINDOW fields");
        write_register(6'h1c, 16'h0033, 1'b0);
        check(lock_balance == 8'h33, "LOCK_BALANCE");
        write_register(6'h1e, 16'h0abc, 1'b0);
        check(end_hold == 12'habc, "END_HOLD");
        $display("writable registers read back");

        // RO: status and codes
        expect_read(6'h20, 16'h3215, "STATUS");
        expect_read(6'h22, 16'h0009, "BAND");
        expect_read(6'h24, 16'd173, "INTEG_INT");
        expect_read(6'h26, 16'h02a5, "INTEG_FRAC");
        expect_read(6'h28, 16'h007b, "TRIM");
        expect_read(6'h2a, 16'h17ad, "COUNT_LOW");
        expect_read(6'h2c, 16'h0002, "COUNT_HIGH");
        expect_read(6'h2e, 16'd37, "SEARCH_ERROR");
        fail       = 1'b1;
        fail_cause = 3'd1;
        state      = 3'd7;
        lock       = 1'b0;
        steady     = 1'b1;
        lol_cause  = 1'b0;
        expect_read(6'h20, 16'h1827, "STATUS in FAIL");
        search_error = 18'h1_0000;
        expect_read(6'h2e, 16'hffff, "SEARCH_ERROR saturated");

        // RO: writes change nothing and raise no error
        foreach (read_only[index]) write_register(read_only[index], 16'hffff, 1'b0);
        expect_read(6'h22, 16'h0009, "BAND after a write");
        expect_read(6'h28, 16'h007b, "TRIM after a write");
        expect_read(6'h2e, 16'hffff, "SEARCH_ERROR after a write");

        // RO pairs: the first read holds the second word
        expect_read(6'h24, 16'd173, "INTEG_INT");
        integ = {8'd174, 11'h111};
        expect_read(6'h22, 16'h0009, "BAND between the pair");
        expect_read(6'h26, 16'h02a5, "INTEG_FRAC held from the integer read");
        expect_read(6'h24, 16'd174, "INTEG_INT moved");
        expect_read(6'h26, 16'h0111, "INTEG_FRAC held again");
        expect_read(6'h2a, 16'h17ad, "COUNT_LOW");
        count = 18'h1_0042;
        expect_read(6'h22, 16'h0009, "BAND between the pair");
        expect_read(6'h2c, 16'h0002, "COUNT_HIGH held from the low read");
        expect_read(6'h2a, 16'h0042, "COUNT_LOW moved");
        expect_read(6'h2c, 16'h0001, "COUNT_HIGH held again");
        $display("read-only registers read");

        // RC: loss of lock is sticky and a STATUS read clears it
        @(negedge clk) lol_event = 1'b1;
        @(negedge clk) lol_event = 1'b0;
        repeat (3) @(negedge clk);
        check(lol, "lol not sticky");
        clears_before = clears;
        foreach (writable[index]) read_register(writable[index], data, 1'b0);
        for (int index = 1; index < ReadOnly; index++) read_register(read_only[index], data, 1'b0);
        write_register(6'h20, 16'h0000, 1'b0);
        check(clears == clears_before && lol, "lol cleared by a transfer other than a STATUS read");
        read_register(6'h20, data, 1'b0);
        check(data[8], "STATUS read does not show lol");
        check(clears == clears_before + 1, $sformatf("STATUS read pulsed lol_clear %0d times", clears - clears_before));
        read_register(6'h20, data, 1'b0);
        check(!data[8], "lol still set after a STATUS read");

        // RC: a loss of lock at the clearing edge is kept
        fork
            begin
                @(negedge clk);
                @(negedge clk) lol_event = 1'b1;
                @(negedge clk) lol_event = 1'b0;
            end
            read_register(6'h20, data, 1'b0);
        join
        check(!data[8], "lol seen before it rose");
        read_register(6'h20, data, 1'b0);
        check(data[8], "lol lost when it rose at the clearing edge");
        read_register(6'h20, data, 1'b0);
        check(!data[8], "lol not cleared by the second read");
        $display("loss of lock cleared on read");

        // unmapped: an error, no data and no write
        mapped = 0;
        for (int address = 0; address < 64; address++) begin
            if (is_mapped(6'(address))) begin
                mapped++;
            end else begin
                read_register(6'(address), data, 1'b1);
                check(data == '0, $sformatf("unmapped %h reads %h", address, data));
                write_register(6'(address), 16'hffff, 1'b1);
            end
        end
        check(mapped == Writable + ReadOnly, $sformatf("%0d addresses mapped", mapped));
        expect_read(6'h00, 16'h0a02, "CONTROL after unmapped writes");
        expect_read(6'h02, 16'h0c5a, "FORCE after unmapped writes");
        expect_read(6'h08, 16'hbeef, "BIAS_CYCLES after unmapped writes");
        expect_read(6'h1e, 16'h0abc, "END_HOLD after unmapped writes");
        $display("unmapped addresses: %0d, each with pslverr", 64 - mapped);

        // reset again
        #3 rstn = 1'b0;
        #10 rstn = 1'b1;
        foreach (writable[index]) expect_read(writable[index], reset_value[index], "value after a second reset");

        if (failures == 0) $display("PASS tb_loiva_apb");
        else $fatal(1, "FAIL tb_loiva_apb: %0d checks", failures);
        $finish;
    end

endmodule
