// Loiva lock detector testbench

`timescale 1ns / 1ps

module tb_loiva_lock_detect;

    logic        clk = 1'b0;
    logic        rstn = 1'b1;
    logic        enable = 1'b0;
    logic        error = 1'b0;
    logic        quad = 1'b0;
    logic        at_end = 1'b0;
    logic [7:0]  lock_samples = 8'd64;
    logic [4:0]  lock_windows = 5'd16;
    logic [7:0]  lock_balance = 8'd16;
    logic [11:0] end_hold = 12'd1024;
    logic        slip, steady, lock, end_held;

    int failures = 0;
    real beats[8] = '{20.0, 64.0, 255.0, 1000.0, 4096.0, 20000.0, 60000.0, 100000.0};
    int ones_per_window = 32;
    int period = 64;        // decisions in one cycle of the error pattern
    bit drifting = 1'b0;    // a phase drifting through whole cycles in place of the pattern
    real beat = 1000.0;     // decisions in one cycle of the drifting phase
    int position = 0;
    int slips_seen = 0;

    loiva_lock_detect dut (.*);

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    // error pattern with a set number of ones in every period, or the decisions of a drifting phase:
    // quad is the sign of cos, and e the centre decision's sign against quad
    always @(posedge clk) begin
        real theta;
        #1;
        if (drifting) begin
            theta = 2.0 * 3.141592653589793 * position / beat;
            quad  = $cos(theta) > 0.0;
            error = ($sin(theta) > 0.0) ^ quad;
        end else begin
            error = (position % period) < ones_per_window;
        end
        position++;
    end

    always @(posedge clk) if (slip) slips_seen++;

    task automatic tick();
        #8 clk = 1'b1;
        #8 clk = 1'b0;
    endtask

    task automatic ticks(input int count);
        repeat (count) tick();
    endtask

    // cycles from enable until lock, or -1
    task automatic time_to_lock(input int ones, input int limit, output int cycles);
        enable = 1'b0;
        ones_per_window = ones;
        ticks(2);
        position = 0;
        enable = 1'b1;
        cycles = -1;
        for (int i = 1; i <= limit; i++) begin
            tick();
            if (lock) begin
                cycles = i;
                break;
            end
        end
    endtask

    initial begin
        int cycles;
        #1 rstn = 1'b0;
        #2 rstn = 1'b1;

        // balance limits
        time_to_lock(32, 2000, cycles);
        check(cycles >= 16 * 64 && cycles <= 16 * 64 + 2, $sformatf("balanced: lock after %0d cycles", cycles));
        $display("32 of 64: lock after %0d cycles, steady %0d", cycles, steady);
        time_to_lock(40, 2000, cycles);
        check(cycles > 0, "40 of 64 is within 16");
        $display("40 of 64: lock after %0d cycles", cycles);
        time_to_lock(24, 2000, cycles);
        check(cycles > 0, "24 of 64 is within 16");
        time_to_lock(41, 3000, cycles);
        check(cycles < 0 && steady, $sformatf("41 of 64: lock %0d steady %0d", cycles, steady));
        time_to_lock(23, 3000, cycles);
        check(cycles < 0, "23 of 64 stays unlocked");
        time_to_lock(64, 3000, cycles);
        check(cycles < 0 && steady, "all ones: steady without lock");
        $display("41, 23 and 64 of 64: no lock, steady %0d", steady);

        // an unbalanced window after lock keeps it
        time_to_lock(32, 2000, cycles);
        ones_per_window = 60;
        ticks(3 * 64);
        check(lock && steady, "lock kept through unbalanced windows");
        ones_per_window = 32;
        $display("unbalanced windows after lock: lock %0d", lock);

        // a slip drops lock at once and restarts both counts
        time_to_lock(32, 2000, cycles);
        slips_seen = 0;
        #1 quad = 1'b1;
        tick();
        check(slips_seen == 1 && !lock && !steady, $sformatf("slip: %0d slips, lock %0d", slips_seen, lock));
        ticks(15 * 64);
        check(!lock, "lock too soon after a slip");
        ticks(2 * 64);
        check(lock && slips_seen == 1, $sformatf("relock: lock %0d, %0d slips", lock, slips_seen));
        $display("slip: lock dropped and came back after 16 windows");

        // no slip is seen while disabled or on enable
        enable = 1'b0;
        quad = 1'b0;
        ticks(3);
        enable = 1'b1;
        ticks(3);
        check(slips_seen == 1, "a quad change while disabled is not a slip");

        // DAC end held
        at_end = 1'b1;
        ticks(1023);
        check(!end_held, "end held too soon");
        tick();
        check(end_held, "end held after 1024 samples");
        at_end = 1'b0;
        tick();
        check(!end_held, "end clears with the code");
        at_end = 1'b1;
        ticks(1000);
        at_end = 1'b0;
        tick();
        at_end = 1'b1;
        ticks(1000);
        check(!end_held, "an end that breaks off starts again");
        $display("end: held after 1024 samples");

        // The reset lengths: windows of 255 decisions, 4 windows, a balance of 64, the same share of the
        // window as 16 of 64 and about the same time to lock.
        lock_samples = 8'd255;
        lock_windows = 5'd4;
        lock_balance = 8'd64;
        period       = 255;
        time_to_lock(128, 3000, cycles);
        check(cycles >= 4 * 255 && cycles <= 4 * 255 + 2, $sformatf("reset lengths, balanced: lock after %0d", cycles));
        time_to_lock(159, 3000, cycles);
        check(cycles > 0, "159 of 255 is within 64");
        time_to_lock(96, 3000, cycles);
        check(cycles > 0, "96 of 255 is within 64");
        time_to_lock(160, 5000, cycles);
        check(cycles < 0 && steady, $sformatf("160 of 255: lock %0d steady %0d", cycles, steady));
        time_to_lock(95, 5000, cycles);
        check(cycles < 0, "95 of 255 stays unlocked");
        time_to_lock(255, 5000, cycles);
        check(cycles < 0 && steady, "reset lengths, all ones: steady without lock");
        $display("reset lengths: 128, 159 and 96 of 255 lock, 160, 95 and 255 do not");

        // The bang-bang limit cycle of the model's cold ramp at tt with the trim in, runs of 22 decisions
        // of each sign (build/run_trim2_lockdet), locks with the reset lengths and not with windows of 64.
        period = 44;
        ones_per_window = 22;
        lock_samples = 8'd64;
        lock_windows = 5'd16;
        lock_balance = 8'd16;
        time_to_lock(22, 20000, cycles);
        check(cycles < 0, $sformatf("limit cycle of 44 with windows of 64: lock after %0d", cycles));
        lock_samples = 8'd255;
        lock_windows = 5'd4;
        lock_balance = 8'd64;
        time_to_lock(22, 20000, cycles);
        check(cycles > 0, "limit cycle of 44 with the reset lengths: no lock");
        $display("limit cycle of 44 decisions: lock after %0d cycles with the reset lengths, none with windows of 64",
                 cycles);

        // every limit cycle of 8 to 128 decisions, with runs of equal length, locks with the reset lengths
        for (int cycle = 8; cycle <= 128; cycle += 2) begin
            period = cycle;
            time_to_lock(cycle / 2, 20000, cycles);
            check(cycles > 0, $sformatf("limit cycle of %0d: no lock", cycle));
        end
        $display("limit cycles of 8 to 128 decisions lock with the reset lengths");

        // a drifting phase never locks, from a beat every 20 decisions to one every 100,000
        drifting = 1'b1;
        foreach (beats[index]) begin
            beat = beats[index];
            slips_seen = 0;
            time_to_lock(0, 20000, cycles);
            check(cycles < 0, $sformatf("drift with a beat of %0.0f decisions: lock after %0d", beat, cycles));
            $display("drift, beat of %0.0f decisions: no lock in 20000 cycles, %0d slips, steady %0d", beat,
                     slips_seen, steady);
        end
        drifting = 1'b0;
        quad = 1'b0;

        if (failures == 0) $display("PASS tb_loiva_lock_detect");
        else $fatal(1, "FAIL tb_loiva_lock_detect: %0d checks", failures);
        $finish;
    end

endmodule
