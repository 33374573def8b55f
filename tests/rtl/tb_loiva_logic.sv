// Loiva logic testbench

`timescale 1ns / 1ps

module tb_loiva_logic;

    logic        clk = 1'b0;
    logic        rstn = 1'b1;
    logic        samp = 1'b0;
    logic        quad = 1'b0;
    logic        track_en = 1'b0;
    logic [3:0]  preset_band = 4'b1010;
    logic [7:0]  preset_dac = 8'd90;
    logic [6:0]  preset_trim = 7'b1000101;
    logic [4:0]  preset_en = 5'b10111;
    logic [3:0]  band;
    logic [7:0]  dac;
    logic [6:0]  trim;
    logic        bias_en, osc_en, inj_en, samp_en, tspc_en;
    logic [18:0] integ;
    logic [2:0]  state;
    logic        lock, lol, lol_cause, steady, fail;

    int failures = 0;

    // forced codes, sequencer idle
    loiva_logic dut (
        .div62          (1'b0),
        .run            (1'b0),
        .skip_search    (1'b0),
        .lol_clear      (1'b0),
        .bias_cycles    (16'd0),
        .trim_samples   (8'd0),
        .settle_cycles  (12'd0),
        .count_window   (16'd0),
        .band_tolerance (8'd0),
        .fail_tolerance (8'd0),
        .inject_cycles  (12'd0),
        .step_cycles    (12'd0),
        .centre_limit   (20'd0),
        .lock_samples   (8'd0),
        .lock_windows   (5'd0),
        .lock_balance   (8'd0),
        .end_hold       (12'd0),
        .fail_cause     (),
        .count          (),
        .search_error   (),
        .*
    );

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    // one clk62 cycle, inputs change at the falling edge
    task automatic tick();
        #8 clk = 1'b1;
        #8 clk = 1'b0;
    endtask

    task automatic ticks(input int count);
        repeat (count) tick();
    endtask

    // Each step uses the pair registered one edge earlier.
    task automatic expect_steps(input bit s, input bit q, input int step, input int count);
        logic [18:0] previous;
        samp = s;
        quad = q;
        tick();
        for (int i = 0; i < count; i++) begin
            previous = integ;
            tick();
            check(integ == previous + step,
                  $sformatf("samp %0d quad %0d step %0d: %0d -> %0d", s, q, step, previous, integ));
        end
        $display("samp %0d quad %0d: %0d steps of %0d, integ %0d", s, q, count, step, integ);
    endtask

    initial begin
        // before any clock edge
        #1 rstn = 1'b0;
        #1;
        check(dac == 8'd90, $sformatf("dac %0d before the first edge", dac));
        check(band == 4'b1010 && trim == 7'b1000101, "band and trim follow the presets");
        check({tspc_en, samp_en, inj_en, osc_en, bias_en} == 5'b10111, "enable order");
        check(integ == 19'd0, "integrator in reset");
        $display("time zero: dac %0d band %0d trim %0d", dac, band, trim);

        #2 rstn = 1'b1;
        ticks(2);
        check(integ == {8'd90, 11'd0}, $sformatf("load while not tracking: %0d", integ));
        preset_dac = 8'd37;
        #1 check(dac == 8'd37, "dac follows the preset between edges");
        tick();
        check(integ == {8'd37, 11'd0}, "load of a new preset");
        $display("load: integ %0d", integ);

        // direction at both lock points
        preset_dac = 8'd90;
        tick();
        track_en = 1'b1;
        expect_steps(1'b1, 1'b0, -1, 40);
        expect_steps(1'b0, 1'b1, -1, 40);
        expect_steps(1'b1, 1'b1, 1, 40);
        expect_steps(1'b0, 1'b0, 1, 40);
        // The four transition edges step +1, -1, -1, +1.
        check(integ == {8'd90, 11'd0}, $sformatf("net position %0d", integ));

        // dac is the integer part before the edge, or the next code
        for (int i = 0; i < 64; i++) begin
            logic [18:0] previous;
            samp = i[0];
            previous = integ;
            tick();
            check(dac == previous[18:11] || dac == previous[18:11] + 8'd1,
                  $sformatf("dac %0d after integ %0d", dac, previous));
        end

        // saturation at zero
        track_en = 1'b0;
        preset_dac = 8'd0;
        samp = 1'b0;
        quad = 1'b0;
        tick();
        track_en = 1'b1;
        ticks(5);
        check(integ == 19'd5, $sformatf("up from zero: %0d", integ));
        samp = 1'b1;
        ticks(20);
        check(integ == 19'd0, $sformatf("saturation at zero: %0d", integ));
        check(dac == 8'd0, "dac at zero");
        $display("low end: integ %0d", integ);

        // saturation at all ones
        track_en = 1'b0;
        preset_dac = 8'd255;
        tick();
        track_en = 1'b1;
        samp = 1'b1;
        quad = 1'b1;
        // one edge down on the previous pair, then 2047 up
        ticks(1 + 2047);
        check(integ == 19'h7fffe, $sformatf("one below all ones: %0h", integ));
        tick();
        check(integ == '1, $sformatf("up to all ones: %0h", integ));
        ticks(50);
        check(integ == '1, $sformatf("saturation at all ones: %0h", integ));
        check(dac == 8'd255, "dac saturates at 255");
        samp = 1'b0;
        ticks(2);
        check(integ == 19'h7fffe, $sformatf("down from all ones: %0h", integ));
        $display("high end: integ %0h dac %0d", integ, dac);

        // asynchronous reset
        #3 rstn = 1'b0;
        #1 check(integ == 19'd0, "reset clears the integrator without a clock");
        check(dac == 8'd255, "dac shows the preset in reset while tracking");
        check(state == 3'd0 && !lock && !lol && !fail, "sequencer idle");
        track_en = 1'b0;
        #1 check(dac == 8'd255, "dac follows the preset in reset");
        rstn = 1'b1;
        ticks(1);
        check(integ == {8'd255, 11'd0}, "load after reset");
        $display("reset: integ %0d", integ);

        // tracking enabled through reset starts from the preset
        preset_dac = 8'd77;
        samp = 1'b1;
        quad = 1'b0;
        track_en = 1'b1;
        #3 rstn = 1'b0;
        #1 rstn = 1'b1;
        check(dac == 8'd77, $sformatf("dac %0d after reset with tracking on", dac));
        ticks(1);
        check(integ == {8'd77, 11'd0} && dac == 8'd77, $sformatf("first edge loads: integ %0d dac %0d", integ, dac));
        ticks(1);
        check(integ == {8'd77, 11'd0} && dac == 8'd77, $sformatf("second edge loads: integ %0d dac %0d", integ, dac));
        ticks(1);
        check(integ == {8'd77, 11'd0} - 19'd1, $sformatf("third edge steps down: integ %0d", integ));
        check(dac == 8'd77, $sformatf("dac %0d on the third edge", dac));
        $display("tracking from reset: integ %0d dac %0d", integ, dac);

        if (failures == 0) $display("PASS tb_loiva_logic");
        else $fatal(1, "FAIL tb_loiva_logic: %0d checks", failures);
        $finish;
    end

endmodule
