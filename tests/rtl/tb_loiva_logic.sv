// Loiva logic testbench

`timescale 1ns / 1ps

module tb_loiva_logic;

    logic        clk = 1'b0;
    logic        rstn = 1'b1;
    logic        samp = 1'b0;
    logic        quad = 1'b0;
    logic        track_en = 1'b0;
    logic [1:0]  gate_period = 2'd1;
    logic [3:0]  preset_band = 4'b1010;
    logic [7:0]  preset_dac = 8'd90;
    logic [6:0]  preset_trim = 7'b1000101;
    logic [4:0]  preset_en = 5'b10111;
    logic [3:0]  band;
    logic [7:0]  dac;
    logic [6:0]  trim;
    logic        bias_en, osc_en, inj_en, samp_en, tspc_en, gate;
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

    // tracking off, then on from a preset code, with injection and sampling on
    task automatic start_tracking(input logic [7:0] code, input logic [1:0] period);
        track_en = 1'b0;
        preset_en = 5'b11111;
        preset_dac = code;
        gate_period = period;
        ticks(2);
        track_en = 1'b1;
    endtask

    // Gate schedule: gate is high after the edges first, first + P, ... (P = GATE_PERIOD/4), only
    // changes on a rising edge, and the decision that the next edge registers is flagged gated.
    task automatic expect_schedule(input logic [1:0] period, input int cycles);
        int   frames;
        int   first;
        int   gates;
        logic gate_before;
        logic gate_after;
        logic flagged;
        frames = 2 << period;
        first = -1;
        gates = 0;
        start_tracking(8'd90, period);
        for (int i = 0; i < cycles; i++) begin
            gate_before = gate;
            #8 clk = 1'b1;
            #1 gate_after = gate;
            flagged = dut.gated;
            check(flagged == gate_before, $sformatf("period %0d edge %0d: flag %0d after gate %0d", 8 << period, i,
                                               flagged, gate_before));
            #6 check(gate == gate_after, $sformatf("period %0d edge %0d: gate moved between edges", 8 << period, i));
            #1 clk = 1'b0;
            #7 check(gate == gate_after, $sformatf("period %0d edge %0d: gate moved at the falling edge", 8 << period, i));
            #1;
            if (gate_after) begin
                if (first < 0) first = i;
                check((i - first) % frames == 0, $sformatf("period %0d: gate on edge %0d, first %0d", 8 << period,
                                                            i, first));
                gates++;
            end else if (first >= 0) begin
                check((i - first) % frames != 0, $sformatf("period %0d: no gate on edge %0d", 8 << period, i));
            end
        end
        // tracking rises between edges 0 and 1, so the first gated frame starts at edge 1
        check(first == 0, $sformatf("period %0d: first gate on edge %0d", 8 << period, first));
        check(gates == (cycles + frames - 1) / frames, $sformatf("period %0d: %0d gates in %0d edges",
                                                                 8 << period, gates, cycles));
        $display("period %0d: gate on edges %0d + %0d k, %0d gates in %0d edges", 8 << period, first, frames,
                 gates, cycles);
    endtask

    // On every edge a normal decision moves only the trim loop (one sixteenth of a code toward
    // samp) and a gated one only the integrator (by GATE_PERIOD/4 fraction LSBs against e).
    task automatic expect_moves(input bit s, input bit q, input logic [1:0] period, input int cycles);
        int          updates;
        int          normals;
        int          step;
        logic [18:0] integ_before;
        logic [10:0] level_before;
        logic        gated_before;
        step = 2 << period;
        updates = 0;
        normals = 0;
        samp = s;
        quad = q;
        preset_trim = 7'd0;
        start_tracking(8'd90, period);
        tick();
        for (int i = 0; i < cycles; i++) begin
            integ_before = integ;
            level_before = dut.trim_loop.level;
            gated_before = dut.gated;
            tick();
            if (gated_before) begin
                updates++;
                check(integ == integ_before + ((s ^ q) ? -step : step),
                      $sformatf("samp %0d quad %0d period %0d: gated step %0d -> %0d", s, q, 8 << period,
                                integ_before, integ));
                check(dut.trim_loop.level == level_before,
                      $sformatf("samp %0d quad %0d: trim moved on a gated decision", s, q));
            end else begin
                normals++;
                check(integ == integ_before, $sformatf("samp %0d quad %0d: integrator moved on a normal decision",
                                                       s, q));
                check(dut.trim_loop.level == level_before + (s ? 11'd1 : -11'd1),
                      $sformatf("samp %0d quad %0d: trim level %0d -> %0d", s, q, level_before,
                                dut.trim_loop.level));
            end
        end
        check(updates == cycles / (2 << period), $sformatf("samp %0d quad %0d period %0d: %0d updates", s, q,
                                                           8 << period, updates));
        $display("samp %0d quad %0d period %0d: %0d gated steps of %0d, %0d trim moves, integ %0d, trim %0d",
                 s, q, 8 << period, updates, (s ^ q) ? -step : step, normals, integ, $signed(trim));
    endtask

    initial begin
        // gate_before any clock edge
        #1 rstn = 1'b0;
        #1;
        check(dac == 8'd90, $sformatf("dac %0d gate_before the first edge", dac));
        check(band == 4'b1010 && trim == 7'b1000101, "band and trim follow the presets");
        check({tspc_en, samp_en, inj_en, osc_en, bias_en} == 5'b10111, "enable order");
        check(integ == 19'd0, "integrator in reset");
        check(gate == 1'b0, "gate low in reset");
        $display("time zero: dac %0d band %0d trim %0d", dac, band, trim);

        #2 rstn = 1'b1;
        ticks(2);
        check(integ == {8'd90, 11'd0}, $sformatf("load while not tracking: %0d", integ));
        preset_dac = 8'd37;
        #1 check(dac == 8'd37, "dac follows the preset between edges");
        tick();
        check(integ == {8'd37, 11'd0}, "load of a new preset");
        $display("load: integ %0d", integ);

        // no gate while sampling is off, so the integrator holds
        preset_dac = 8'd90;
        tick();
        track_en = 1'b1;
        samp = 1'b1;
        repeat (40) begin
            tick();
            check(!gate && integ == {8'd90, 11'd0} && trim == preset_trim, "gate, integrator or trim moved with samp_en low");
        end
        $display("sampling off: no gate, integrator and trim held");

        // schedule at each period
        for (int period = 0; period < 4; period++) expect_schedule(2'(period), 200);

        // direction at both lock points, at each period
        for (int period = 0; period < 4; period++) begin
            expect_moves(1'b1, 1'b0, 2'(period), 96);
            expect_moves(1'b0, 1'b1, 2'(period), 96);
            expect_moves(1'b1, 1'b1, 2'(period), 96);
            expect_moves(1'b0, 1'b0, 2'(period), 96);
        end

        // the trim loop starts from the preset and returns to it when tracking stops
        preset_trim = 7'b1000101;
        samp = 1'b1;
        quad = 1'b0;
        start_tracking(8'd90, 2'd1);
        ticks(100);
        check($signed(trim) > $signed(preset_trim), $sformatf("trim %0d did not rise", $signed(trim)));
        track_en = 1'b0;
        #1 check(trim == preset_trim, "trim returns to the preset with tracking off");
        $display("trim loop: back to the preset %0d", $signed(trim));

        // dac is the integer part gate_before the edge, or the next code
        start_tracking(8'd90, 2'd0);
        for (int i = 0; i < 64; i++) begin
            logic [18:0] previous;
            samp = i[0];
            previous = integ;
            tick();
            check(dac == previous[18:11] || dac == previous[18:11] + 8'd1,
                  $sformatf("dac %0d gate_after integ %0d", dac, previous));
        end

        // saturation at zero
        samp = 1'b1;
        quad = 1'b0;
        start_tracking(8'd0, 2'd3);
        ticks(200);
        check(integ == 19'd0, $sformatf("saturation at zero: %0d", integ));
        check(dac == 8'd0, "dac at zero");
        samp = 1'b0;
        ticks(40);
        check(integ == 19'd32, $sformatf("up from zero: %0d", integ));
        $display("low end: integ %0d", integ);

        // saturation at all ones, 512 updates of 4 from code 255
        samp = 1'b1;
        quad = 1'b1;
        start_tracking(8'd255, 2'd1);
        ticks(4 * 511 + 2);
        check(integ == 19'h7fffc, $sformatf("one update below all ones: %0h", integ));
        ticks(4);
        check(integ == '1, $sformatf("up to all ones: %0h", integ));
        ticks(40);
        check(integ == '1, $sformatf("saturation at all ones: %0h", integ));
        check(dac == 8'd255, "dac saturates at 255");
        $display("high end: integ %0h dac %0d", integ, dac);

        // asynchronous reset
        #3 rstn = 1'b0;
        #1 check(integ == 19'd0 && !gate, "reset clears the integrator and the gate without a clock");
        check(dac == 8'd255, "dac shows the preset in reset while tracking");
        check(state == 3'd0 && !lock && !lol && !fail, "sequencer idle");
        track_en = 1'b0;
        #1 check(dac == 8'd255, "dac follows the preset in reset");
        rstn = 1'b1;
        ticks(1);
        check(integ == {8'd255, 11'd0}, "load gate_after reset");
        $display("reset: integ %0d", integ);

        // Tracking enabled through reset starts from the preset: both loads, the first gate on
        // the third edge, its decision on the fourth and the integrator's step on the fifth.
        preset_dac = 8'd77;
        gate_period = 2'd1;
        samp = 1'b1;
        quad = 1'b0;
        track_en = 1'b1;
        #3 rstn = 1'b0;
        #1 rstn = 1'b1;
        check(dac == 8'd77, $sformatf("dac %0d gate_after reset with tracking on", dac));
        ticks(2);
        check(integ == {8'd77, 11'd0} && dac == 8'd77 && !gate, $sformatf("two edges load: integ %0d dac %0d", integ, dac));
        ticks(1);
        check(gate && integ == {8'd77, 11'd0}, $sformatf("third edge raises gate: integ %0d", integ));
        ticks(1);
        check(!gate && dut.gated && integ == {8'd77, 11'd0}, "fourth edge registers the gated decision");
        ticks(1);
        check(integ == {8'd77, 11'd0} - 19'd4, $sformatf("fifth edge steps down: integ %0d", integ));
        check(dac == 8'd77, $sformatf("dac %0d on the fifth edge", dac));
        $display("tracking from reset: integ %0d dac %0d", integ, dac);

        if (failures == 0) $display("PASS tb_loiva_logic");
        else $fatal(1, "FAIL tb_loiva_logic: %0d checks", failures);
        $finish;
    end

endmodule
