// Loiva injection-strength trim testbench

// The loop is a table: with n slices on, quad differs from its value at the start code wherever
// the DAC code lies at or above upper[n] or at or below lower[n], so each CENTRE sweep measures
// exactly upper[n] - lower[n]. The centre sampler nulls at trim 5, away from both end codes.

`timescale 1ns / 1ps

module tb_loiva_strength;

    localparam logic [2:0] Idle   = 3'd0;
    localparam logic [2:0] Band   = 3'd3;
    localparam logic [2:0] Centre = 3'd5;
    localparam logic [2:0] Track  = 3'd6;
    localparam logic [2:0] Fail   = 3'd7;
    localparam int         Start  = 128;

    logic        clk = 1'b0;
    logic        rstn = 1'b1;
    logic        run = 1'b0;
    logic        samp, quad;
    logic        quad_start = 1'b0;
    logic [7:0]  window_top = 8'd24;
    logic [7:0]  window_bottom = 8'd16;
    logic [1:0]  preset_slices = 2'd3;
    logic [3:0]  band;
    logic [7:0]  dac;
    logic [6:0]  trim;
    logic        bias_en, osc_en, inj_en, samp_en, tspc_en;
    logic [3:0]  inj_slices;
    logic [18:0] integ;
    logic [2:0]  state;
    logic        lock, lol, lol_cause, steady, fail, narrow;
    logic [2:0]  fail_cause;

    // edges by slice count 1 to 4 (index 0 unused)
    int upper[5];
    int lower[5];

    int failures = 0;
    int early_slices = 0;   // cycles before CENTRE with a slice off
    int drops = 0;
    int drop_errors = 0;    // drops with an edge of that strength unmeasured or the range inside the window
    int highest = 0;
    int lowest = 255;
    logic [3:0] slices_before = 4'b1111;

    loiva_logic dut (
        .clk            (clk),
        .rstn           (rstn),
        .samp           (samp),
        .quad           (quad),
        .div62          (1'b0),
        .run            (run),
        .skip_search    (1'b1),
        .lol_clear      (1'b0),
        .bias_cycles    (16'd8),
        .trim_samples   (8'd8),
        .settle_cycles  (12'd4),
        .count_window   (16'd64),
        .band_tolerance (8'd0),
        .fail_tolerance (8'd0),
        .inject_cycles  (12'd8),
        .step_cycles    (12'd16),
        .centre_limit   (20'd65536),
        .lock_samples   (8'd16),
        .lock_windows   (5'd2),
        .lock_balance   (8'd16),
        .end_hold       (12'd1024),
        .window_top     (window_top),
        .window_bottom  (window_bottom),
        .track_en       (1'b0),
        .preset_band    (4'd8),
        .preset_dac     (8'(Start)),
        .preset_trim    (7'd0),
        .preset_en      (5'b00001),
        .preset_slices  (preset_slices),
        .band           (band),
        .dac            (dac),
        .trim           (trim),
        .bias_en        (bias_en),
        .osc_en         (osc_en),
        .inj_en         (inj_en),
        .samp_en        (samp_en),
        .tspc_en        (tspc_en),
        .inj_slices     (inj_slices),
        .integ          (integ),
        .state          (state),
        .lock           (lock),
        .lol            (lol),
        .lol_cause      (lol_cause),
        .steady         (steady),
        .fail           (fail),
        .fail_cause     (fail_cause),
        .narrow         (narrow),
        .count          (),
        .search_error   ()
    );

    always #8 clk = !clk;

    function automatic int slice_count(input logic [3:0] slices);
        return int'(slices[0]) + int'(slices[1]) + int'(slices[2]) + int'(slices[3]);
    endfunction

    // the table loop
    int on;
    assign on   = int'(inj_slices[0]) + int'(inj_slices[1]) + int'(inj_slices[2]) + int'(inj_slices[3]);
    assign samp = $signed(trim) < 7'sd5;
    assign quad = quad_start ^ (on >= 1 && (int'(dac) >= upper[on] || int'(dac) <= lower[on]));

    // Before CENTRE every slice is on. A drop comes only after both edges of the strength it
    // leaves were reached, and only from a range above the window.
    always @(negedge clk) begin
        if (rstn && run && state != Idle && state < Centre && inj_slices != 4'b1111) early_slices++;
        if (state == Centre && inj_slices == slices_before) begin
            highest = int'(dac) > highest ? int'(dac) : highest;
            lowest  = int'(dac) < lowest ? int'(dac) : lowest;
        end
        if (inj_slices != slices_before) begin
            if (state == Centre && run) begin
                int n;
                n = slice_count(slices_before);
                drops++;
                if (highest != upper[n] || lowest != lower[n] || upper[n] - lower[n] <= int'(window_top)
                    || slice_count(inj_slices) != n - 1) begin
                    drop_errors++;
                    $display("FAIL drop from %0d slices after codes %0d to %0d, edges %0d and %0d", n, lowest,
                             highest, lower[n], upper[n]);
                end
            end
            slices_before = inj_slices;
            highest = 0;
            lowest  = 255;
        end
    end

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    task automatic edges(input int n, input int range);
        upper[n] = Start + (range + 1) / 2;
        lower[n] = upper[n] - range;
    endtask

    // a start-up from reset to TRACK with the ranges of four, three, two and one slice
    task automatic start_up(input string name, input int range4, input int range3, input int range2, input int range1,
                            input logic [3:0] slices_wanted, input bit narrow_wanted, input int drops_wanted);
        int cycles;
        int n;
        edges(4, range4);
        edges(3, range3);
        edges(2, range2);
        edges(1, range1);
        quad_start = !quad_start;
        drops = 0;
        highest = 0;
        lowest = 255;
        run = 1'b0;
        #3 rstn = 1'b0;
        #1 check(inj_slices == 4'b1111, $sformatf("%s: slices %b in reset", name, inj_slices));
        repeat (2) @(posedge clk);
        #3 rstn = 1'b1;
        @(negedge clk) run = 1'b1;
        cycles = 0;
        while (state != Track && state != Fail && cycles < 200000) begin
            @(posedge clk);
            cycles++;
        end
        @(negedge clk);
        n = slice_count(slices_wanted);
        check(state == Track, $sformatf("%s: state %0d after %0d cycles", name, state, cycles));
        check(inj_slices == slices_wanted, $sformatf("%s: slices %b, not %b", name, inj_slices, slices_wanted));
        check(narrow == narrow_wanted, $sformatf("%s: narrow %0d", name, narrow));
        check(drops == drops_wanted, $sformatf("%s: %0d drops, not %0d", name, drops, drops_wanted));
        check(!fail && !lol, $sformatf("%s: fail %0d lol %0d", name, fail, lol));
        // the midpoint of the last edges, dithered by its half code
        check(int'(dac) == (upper[n] + lower[n]) / 2 || int'(dac) == (upper[n] + lower[n]) / 2 + 1,
              $sformatf("%s: dac %0d, edges %0d and %0d", name, dac, lower[n], upper[n]));
        $display("%s: ranges %0d %0d %0d %0d, window %0d to %0d: slices %b narrow %0d drops %0d dac %0d", name, range4,
                 range3, range2, range1, window_bottom, window_top, inj_slices, narrow, drops, dac);
    endtask

    initial begin
        int cycles;

        // the window's edges: a range equal to the top or the bottom stays
        start_up("at_top", 24, 18, 12, 6, 4'b1111, 1'b0, 0);
        start_up("above_top", 25, 19, 12, 6, 4'b0111, 1'b0, 1);
        start_up("at_bottom", 16, 12, 8, 4, 4'b1111, 1'b0, 0);
        start_up("below_bottom", 15, 11, 8, 4, 4'b1111, 1'b1, 0);

        // drops one slice at a time until the range falls inside
        start_up("two_drops", 40, 30, 20, 10, 4'b0011, 1'b0, 2);

        // slice 0 stays on however wide the range
        start_up("floor", 60, 50, 40, 30, 4'b0001, 1'b0, 3);

        // a drop that lands below the window is kept and is not a full-strength flag
        start_up("drop_below", 30, 12, 8, 4, 4'b0111, 1'b0, 1);

        // the window as set: 30 to 40 keeps 28 and flags it, and keeps 36
        window_top    = 8'd40;
        window_bottom = 8'd30;
        start_up("wide_window_below", 28, 21, 14, 7, 4'b1111, 1'b1, 0);
        start_up("wide_window_inside", 36, 27, 18, 9, 4'b1111, 1'b0, 0);
        window_top    = 8'd24;
        window_bottom = 8'd16;

        // loss of lock searches the band again with every slice on
        start_up("before_slip", 40, 30, 20, 10, 4'b0011, 1'b0, 2);
        edges(2, 0);
        cycles = 0;
        while (state != Band && cycles < 1000) begin
            @(posedge clk);
            cycles++;
        end
        @(negedge clk);
        check(state == Band && lol, $sformatf("slip: state %0d lol %0d", state, lol));
        check(inj_slices == 4'b1111, $sformatf("slip: slices %b in BAND", inj_slices));
        $display("slip: BAND with slices %b", inj_slices);

        // with run low the forced count drives the slices, and a new run starts with all four
        @(negedge clk) run = 1'b0;
        for (int count = 0; count < 4; count++) begin
            preset_slices = 2'(count);
            @(negedge clk);
            check(inj_slices == 4'((16'd2 << count) - 16'd1), $sformatf("forced %0d: slices %b", count + 1, inj_slices));
        end
        preset_slices = 2'd0;
        @(negedge clk) run = 1'b1;
        repeat (3) @(negedge clk);
        check(state != Idle && inj_slices == 4'b1111, $sformatf("run: state %0d slices %b", state, inj_slices));
        $display("forced counts drive the slices with run low");

        check(early_slices == 0, $sformatf("%0d cycles before CENTRE with a slice off", early_slices));
        check(drop_errors == 0, $sformatf("%0d drops out of turn", drop_errors));
        if (failures == 0) $display("PASS tb_loiva_strength");
        else $fatal(1, "FAIL tb_loiva_strength: %0d checks", failures);
        $finish;
    end

endmodule
