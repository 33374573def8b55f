// Loiva injection-strength trim testbench

// The loop is a table: at strength k (eighths, from the injector enables with weights 1, 1, 2 and 4),
// quad differs from its value at the start code wherever the DAC code lies at or above upper[k] or at
// or below lower[k], so each CENTRE sweep measures exactly upper[k] - lower[k]. The centre sampler
// nulls at trim 5, away from both end codes.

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
    logic [2:0]  strength_floor = 3'd0;   // least k - 1
    logic [2:0]  preset_strength = 3'd7;
    logic [3:0]  band;
    logic [7:0]  dac;
    logic [6:0]  trim;
    logic        bias_en, osc_en, inj_en, samp_en, tspc_en;
    logic [3:0]  inj_s;
    logic [2:0]  strength;
    logic [18:0] integ;
    logic [2:0]  state;
    logic        lock, lol, lol_cause, steady, fail, narrow;
    logic [2:0]  fail_cause;

    // edges by strength k = 1 to 8 (index 0 unused)
    int upper[9];
    int lower[9];

    int failures = 0;
    int early = 0;          // cycles before CENTRE below full strength
    int changes = 0;
    int change_errors = 0;  // changes with an edge of that strength unmeasured, or not the rule's k
    int highest = 0;
    int lowest = 255;
    int k_before = 8;
    bit first_change = 1'b1;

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
        .strength_floor (strength_floor),
        .track_en       (1'b0),
        .preset_band    (4'd8),
        .preset_dac     (8'(Start)),
        .preset_trim    (7'd0),
        .preset_en      (5'b00001),
        .preset_strength (preset_strength),
        .band           (band),
        .dac            (dac),
        .trim           (trim),
        .bias_en        (bias_en),
        .osc_en         (osc_en),
        .inj_en         (inj_en),
        .samp_en        (samp_en),
        .tspc_en        (tspc_en),
        .inj_s          (inj_s),
        .strength       (strength),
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

    // strength from the enables, with inj_s0 counted as one eighth whether or not the injector is on
    function automatic int eighths(input logic [3:0] enables);
        return 1 + int'(enables[1]) + 2 * int'(enables[2]) + 4 * int'(enables[3]);
    endfunction

    // the rule's prediction from R8, no lower than the floor
    function automatic int predicted(input int range8, input int top, input int least);
        for (int k = 8; k > least; k--) if (k * range8 <= 8 * top) return k;
        return least;
    endfunction

    // the table loop
    int on;
    assign on   = eighths(inj_s);
    assign samp = $signed(trim) < 7'sd5;
    assign quad = quad_start ^ (int'(dac) >= upper[on] || int'(dac) <= lower[on]);

    // Before CENTRE the strength is full. A change comes only after both edges of the strength it
    // leaves were reached: the first to the rule's k from the range at full strength, each later one
    // by one eighth from a range above the window, and none below the floor.
    always @(negedge clk) begin
        if (rstn && run && state != Idle && state < Centre && (inj_s[3:1] != 3'd7 || strength != 3'd7)) early++;
        if (state == Centre && on == k_before) begin
            highest = int'(dac) > highest ? int'(dac) : highest;
            lowest  = int'(dac) < lowest ? int'(dac) : lowest;
        end
        if (on != k_before) begin
            if (state == Centre && run) begin
                int range;
                int wanted;
                range = upper[k_before] - lower[k_before];
                wanted = first_change ? predicted(range, int'(window_top), int'(strength_floor) + 1) : k_before - 1;
                changes++;
                if (highest != upper[k_before] || lowest != lower[k_before] || on != wanted
                    || on < int'(strength_floor) + 1
                    || (!first_change && range <= int'(window_top)) || (first_change && k_before != 8)) begin
                    change_errors++;
                    $display("FAIL change from %0d to %0d eighths after codes %0d to %0d, edges %0d and %0d, wanted %0d",
                             k_before, on, lowest, highest, lower[k_before], upper[k_before], wanted);
                end
                first_change = 1'b0;
            end
            k_before = on;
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

    task automatic edges(input int k, input int range);
        upper[k] = Start + (range + 1) / 2;
        lower[k] = upper[k] - range;
    endtask

    // a start-up from reset to TRACK with the ranges at k = 1 to 8 eighths, each centred on the start code
    task automatic start_up(input string name, input int r1, input int r2, input int r3, input int r4, input int r5,
                            input int r6, input int r7, input int r8, input int k_wanted, input bit narrow_wanted,
                            input int changes_wanted);
        edges(1, r1);
        edges(2, r2);
        edges(3, r3);
        edges(4, r4);
        edges(5, r5);
        edges(6, r6);
        edges(7, r7);
        edges(8, r8);
        run_start_up(name, k_wanted, narrow_wanted, changes_wanted);
    endtask

    // a start-up on a lopsided range, up and down at k = 8 from the start code, each scaled by k / 8
    task automatic start_up_lopsided(input string name, input int up, input int down, input int k_wanted,
                                     input int changes_wanted);
        for (int k = 1; k <= 8; k++) begin
            upper[k] = Start + k * up / 8;
            lower[k] = Start - k * down / 8;
        end
        run_start_up(name, k_wanted, 1'b0, changes_wanted);
    endtask

    task automatic run_start_up(input string name, input int k_wanted, input bit narrow_wanted,
                                input int changes_wanted);
        int cycles;
        quad_start = !quad_start;
        changes = 0;
        first_change = 1'b1;
        highest = 0;
        lowest = 255;
        run = 1'b0;
        #3 rstn = 1'b0;
        #1 check(strength == 3'd7 && inj_s[3:1] == 3'd7, $sformatf("%s: strength %0d in reset", name, strength + 1));
        repeat (2) @(posedge clk);
        #3 rstn = 1'b1;
        @(negedge clk) run = 1'b1;
        cycles = 0;
        while (state != Track && state != Fail && cycles < 200000) begin
            @(posedge clk);
            cycles++;
        end
        @(negedge clk);
        check(state == Track, $sformatf("%s: state %0d after %0d cycles", name, state, cycles));
        check(on == k_wanted && int'(strength) + 1 == k_wanted,
              $sformatf("%s: strength %0d (enables %b), not %0d", name, int'(strength) + 1, inj_s, k_wanted));
        check(inj_s[0] == inj_en, $sformatf("%s: inj_s0 %0d with inj_en %0d", name, inj_s[0], inj_en));
        check(narrow == narrow_wanted, $sformatf("%s: narrow %0d", name, narrow));
        check(changes == changes_wanted, $sformatf("%s: %0d changes, not %0d", name, changes, changes_wanted));
        check(!fail && !lol, $sformatf("%s: fail %0d lol %0d", name, fail, lol));
        // the midpoint of the last edges, dithered by its half code
        check(int'(dac) == (upper[on] + lower[on]) / 2 || int'(dac) == (upper[on] + lower[on]) / 2 + 1,
              $sformatf("%s: dac %0d, edges %0d and %0d", name, dac, lower[on], upper[on]));
        $display("%s: range %0d at full strength, window %0d to %0d, floor %0d: strength %0d/8 narrow %0d changes %0d dac %0d",
                 name, upper[8] - lower[8], window_bottom, window_top, int'(strength_floor) + 1, on, narrow, changes,
                 dac);
    endtask

    initial begin
        int cycles;

        // ranges at k = 1 .. 8; the window's edges at full strength: a range equal to the top or the bottom stays
        start_up("at_top", 3, 6, 9, 12, 15, 18, 21, 24, 8, 1'b0, 0);
        start_up("at_bottom", 2, 4, 6, 8, 10, 12, 14, 16, 8, 1'b0, 0);
        start_up("below_bottom", 2, 4, 6, 8, 9, 11, 13, 15, 8, 1'b1, 0);

        // 25 predicts 7 (175 <= 192); a range equal to the top at 7 stays
        start_up("above_top", 3, 6, 9, 12, 15, 18, 24, 25, 7, 1'b0, 1);

        // 48 predicts exactly 4 (192 = 8 x 24)
        start_up("predict_exact", 12, 24, 36, 24, 60, 72, 84, 48, 4, 1'b0, 1);

        // 40 predicts 4, whose range 26 is above the top, so 3 with 20
        start_up("predict_then_step", 7, 14, 20, 26, 25, 30, 35, 40, 3, 1'b0, 2);

        // 250 predicts below one eighth, so 1, which stays however wide
        start_up("one_eighth", 31, 62, 93, 124, 155, 186, 217, 250, 1, 1'b0, 1);

        // a prediction that lands below the window is kept and is not a full-strength flag
        start_up("predict_below", 2, 4, 6, 8, 10, 12, 26, 30, 6, 1'b0, 1);

        // A lopsided range, 56 codes up and 8 down at k = 8 (R8 = 64), predicts 3. Its edges at k = 3 lie at
        // 125 and 149, and the midpoint at k = 8, 152, lies outside them, so the edges are found again from 3 / 8
        // of the way from the start code to the midpoint, 137.
        start_up_lopsided("lopsided_up", 56, 8, 3, 1);
        // and the same downward: edges at 107 and 131, midpoint 104, edges found again from 119
        start_up_lopsided("lopsided_down", 8, 56, 3, 1);

        // the window as set: 30 to 40 keeps 28 and flags it, and keeps 36
        window_top    = 8'd40;
        window_bottom = 8'd30;
        start_up("wide_window_below", 4, 7, 11, 14, 18, 21, 25, 28, 8, 1'b1, 0);
        start_up("wide_window_inside", 5, 9, 14, 18, 23, 27, 32, 36, 8, 1'b0, 0);
        // The floor at the reset window, 20 to 28 codes, and the reset floor of 5 eighths: 80 predicts 2
        // (160 <= 224), held at 5, whose range 50 stays above the top.
        window_top     = 8'd28;
        window_bottom  = 8'd20;
        strength_floor = 3'd4;
        start_up("floor_prediction", 10, 20, 30, 40, 50, 60, 70, 80, 5, 1'b0, 1);
        // 37 predicts 6 (222 <= 224), whose range 30 steps to 5, whose range 29 stays above the top
        start_up("floor_step", 5, 10, 15, 22, 29, 30, 33, 37, 5, 1'b0, 2);
        // a range inside the window at 6 above the floor is kept there
        start_up("floor_above", 5, 10, 15, 19, 24, 28, 32, 37, 6, 1'b0, 1);
        // a floor of 8 leaves full strength, however wide, and the flag as before
        strength_floor = 3'd7;
        start_up("floor_full_wide", 10, 20, 30, 40, 50, 60, 70, 80, 8, 1'b0, 0);
        start_up("floor_full_inside", 3, 6, 9, 12, 15, 18, 21, 24, 8, 1'b0, 0);
        start_up("floor_full_below", 2, 4, 7, 9, 11, 13, 16, 18, 8, 1'b1, 0);
        strength_floor = 3'd0;
        window_top     = 8'd24;
        window_bottom  = 8'd16;

        // loss of lock searches the band again at full strength
        start_up("before_slip", 7, 14, 20, 26, 25, 30, 35, 40, 3, 1'b0, 2);
        edges(3, 0);
        cycles = 0;
        while (state != Band && cycles < 1000) begin
            @(posedge clk);
            cycles++;
        end
        @(negedge clk);
        check(state == Band && lol, $sformatf("slip: state %0d lol %0d", state, lol));
        check(strength == 3'd7 && inj_s[3:1] == 3'd7, $sformatf("slip: strength %0d in BAND", int'(strength) + 1));
        $display("slip: BAND at strength %0d/8", int'(strength) + 1);

        // with run low the forced strength drives the enables, and a new run starts at full strength
        @(negedge clk) run = 1'b0;
        for (int k = 1; k <= 8; k++) begin
            preset_strength = 3'(k - 1);
            @(negedge clk);
            check(inj_s == {3'(k - 1), inj_en} && eighths(inj_s) == k, $sformatf("forced %0d: enables %b", k, inj_s));
        end
        preset_strength = 3'd0;
        @(negedge clk) run = 1'b1;
        repeat (3) @(negedge clk);
        check(state != Idle && strength == 3'd7, $sformatf("run: state %0d strength %0d", state, int'(strength) + 1));
        $display("forced strengths drive the enables with run low");

        check(early == 0, $sformatf("%0d cycles before CENTRE below full strength", early));
        check(change_errors == 0, $sformatf("%0d changes out of turn", change_errors));
        if (failures == 0) $display("PASS tb_loiva_strength");
        else $fatal(1, "FAIL tb_loiva_strength: %0d checks", failures);
        $finish;
    end

endmodule
