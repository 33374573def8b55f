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
    int ones_per_window = 32;
    int position = 0;
    int slips_seen = 0;

    loiva_lock_detect dut (.*);

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    // error pattern with a set number of ones in every 64 samples
    always @(posedge clk) begin
        #1;
        error = (position % 64) < ones_per_window;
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

        if (failures == 0) $display("PASS tb_loiva_lock_detect");
        else $fatal(1, "FAIL tb_loiva_lock_detect: %0d checks", failures);
        $finish;
    end

endmodule
