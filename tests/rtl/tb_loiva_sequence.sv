// Loiva start-up testbench on a behavioural loop

`timescale 1ns / 1fs

module tb_loiva_sequence;

    localparam logic [2:0] Band   = 3'd3;
    localparam logic [2:0] Centre = 3'd5;
    localparam logic [2:0] Track  = 3'd6;
    localparam logic [2:0] Fail   = 3'd7;

    logic        rstn = 1'b1;
    logic        lol_clear = 1'b0;
    logic        clk62, samp, quad, div62;
    logic [3:0]  band;
    logic [7:0]  dac;
    logic [6:0]  trim;
    logic        bias_en, osc_en, inj_en, samp_en, tspc_en;
    logic [18:0] integ;
    logic [2:0]  state;
    logic        lock, lol, lol_cause, steady, fail;

    int failures = 0;

    loiva_logic dut (
        .clk            (clk62),
        .rstn           (rstn),
        .samp           (samp),
        .quad           (quad),
        .div62          (div62),
        .run            (1'b1),
        .skip_search    (1'b0),
        .lol_clear      (lol_clear),
        .bias_cycles    (16'd64),
        .trim_samples   (8'd64),
        .settle_cycles  (12'd32),
        .count_window   (16'd6144),
        .band_tolerance (8'd2),
        .fail_tolerance (8'd4),
        .inject_cycles  (12'd64),
        .step_cycles    (12'd128),
        .centre_limit   (20'd65536),
        .lock_samples   (8'd64),
        .lock_windows   (5'd16),
        .lock_balance   (8'd16),
        .end_hold       (12'd1024),
        .track_en       (1'b0),
        .preset_band    (4'd0),
        .preset_dac     (8'd0),
        .preset_trim    (7'd0),
        .preset_en      (5'd0),
        .band           (band),
        .dac            (dac),
        .trim           (trim),
        .bias_en        (bias_en),
        .osc_en         (osc_en),
        .inj_en         (inj_en),
        .samp_en        (samp_en),
        .tspc_en        (tspc_en),
        .integ          (integ),
        .state          (state),
        .lock           (lock),
        .lol            (lol),
        .lol_cause      (lol_cause),
        .steady         (steady),
        .fail           (fail)
    );

    model_oscillator model (.*);

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    // reset with the case's settings already in the model
    task automatic restart(input real phase);
        #1 rstn = 1'b0;
        model.phase = phase;
        model.code_filtered = 128.0;
        model.now_s = 0.0;
        model.slips = 0;
        repeat (2) @(posedge clk62);
        #3 rstn = 1'b1;
    endtask

    task automatic wait_state(input logic [2:0] wanted, input int limit, output int cycles);
        cycles = 0;
        while (state != wanted && state != Fail && cycles < limit) begin
            @(posedge clk62);
            cycles++;
        end
    endtask

    task automatic wait_lock(input int limit, output int cycles);
        cycles = 0;
        while (!lock && state != Fail && cycles < limit) begin
            @(posedge clk62);
            cycles++;
        end
    endtask

    // mean detuning against the lock range over a number of clk62 cycles
    task automatic centring(input int count, output real ratio);
        real total = 0.0;
        repeat (count) begin
            @(posedge clk62);
            total += model.detuning_hz;
        end
        ratio = total / count / model.lock_range_hz;
    endtask

    task automatic start_up(input string name, input real lock_range, input real tspc_step, input real phase,
                            output bit locked, output int quad_level);
        int cycles;
        real ratio;
        model.lock_range_hz = lock_range;
        model.tspc_step_hz = tspc_step;
        restart(phase);
        wait_state(Track, 400000, cycles);
        check(state == Track, $sformatf("%s: state %0d after %0d cycles", name, state, cycles));
        wait_lock(20000, cycles);
        check(lock, $sformatf("%s: no lock %0d cycles into TRACK", name, cycles));
        centring(4096, ratio);
        check(ratio < 0.1 && ratio > -0.1, $sformatf("%s: dw/wL %0.3f", name, ratio));
        check(trim != 7'h3f && trim != 7'h40, $sformatf("%s: trim %0d on an end code", name, $signed(trim)));
        check(model.slips <= 2, $sformatf("%s: %0d slips", name, model.slips));
        locked = lock;
        quad_level = quad;
        $display("%s: band %0d dac %0d trim %0d dw/wL %0.3f quad %0d lock %0d", name, band, dac,
                 $signed(trim), ratio, quad, lock);
    endtask

    initial begin
        bit locked;
        int quad_level;
        int first_quad;
        int cycles;
        real ratio;

        // residuals after the TSPC dividers switch off, at both lock ranges
        start_up("fl6_plus1", 6.0e6, 1.0e6, 0.3, locked, first_quad);
        start_up("fl6_minus2", 6.0e6, -2.0e6, 0.3, locked, quad_level);
        start_up("fl14_plus2", 14.0e6, 2.0e6, 0.3, locked, quad_level);
        start_up("fl14_minus1", 14.0e6, -1.0e6, 0.3, locked, quad_level);

        // the other lock point, set where CENTRE moves to the midpoint
        fork
            begin
                wait (state == Centre && dut.sequencer.centre_phase == 3'd4);
                model.phase = first_quad ? 3.14159 + 0.2 : 0.2;
            end
        join_none
        start_up("other_point", 8.0e6, 1.0e6, 0.3, locked, quad_level);
        check(quad_level != first_quad, $sformatf("lock points: quad %0d and %0d", first_quad, quad_level));
        $display("lock points: quad %0d and %0d", first_quad, quad_level);

        // a slip in TRACK, then relock
        model.phase = model.phase + 1.9;
        wait_state(Band, 100, cycles);
        check(lol && !lol_cause && state == Band, $sformatf("slip: lol %0d cause %0d state %0d", lol, lol_cause, state));
        wait_state(Track, 400000, cycles);
        wait_lock(20000, cycles);
        check(lock && lol, $sformatf("relock: lock %0d lol %0d", lock, lol));
        lol_clear = 1'b1;
        @(posedge clk62);
        #1 lol_clear = 1'b0;
        check(!lol, "lol clears when read");
        $display("slip: relocked in band %0d dac %0d", band, dac);

        // a drift that the integrator follows to the DAC end
        model.band_zero_hz = 7.4204e9;
        model.band_step_hz = 200.0e6;
        start_up("dac_end", 6.0e6, 0.0, 0.3, locked, quad_level);
        model.drift_hz_per_s = -1.2e10;
        model.now_s = 0.0;
        wait_state(Band, 200000, cycles);
        check(lol && lol_cause && state == Band, $sformatf("dac end: lol %0d cause %0d state %0d", lol, lol_cause, state));
        $display("dac end: lol after %0d cycles, integrator %0h, %0d slips", cycles, integ, model.slips);
        model.drift_hz_per_s = 0.0;

        // a DAC span that reaches no lock edge
        model.code_step_hz = 0.05e6;
        model.band_step_hz = 10.0e6;
        model.band_zero_hz = 6.05e9;
        model.lock_range_hz = 14.0e6;
        model.tspc_step_hz = 0.0;
        restart(0.3);
        wait_state(Fail, 400000, cycles);
        check(state == Fail && inj_en && !tspc_en, $sformatf("centre end: state %0d inj %0d", state, inj_en));
        $display("centre end: fail with dac %0d", dac);

        // a reference out of reach
        model.code_step_hz = 0.73e6;
        model.band_step_hz = 65.0e6;
        model.band_zero_hz = 6.03e9;
        model.fref_hz = 250.0e6 * 1.04;
        restart(0.3);
        wait_state(Fail, 400000, cycles);
        check(state == Fail && tspc_en && !inj_en, $sformatf("reference off: state %0d tspc %0d", state, tspc_en));
        $display("reference off: fail in band %0d dac %0d", band, dac);

        if (failures == 0) $display("PASS tb_loiva_sequence");
        else $fatal(1, "FAIL tb_loiva_sequence: %0d checks", failures);
        $finish;
    end

endmodule
