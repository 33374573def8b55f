// Loiva logic reset test

`timescale 1ns / 1ps

module tb_loiva_reset;

    logic        clk = 1'b0;
    logic        rstn;
    logic        samp, quad, div62;
    logic        run, skip_search, lol_clear, track_en;
    logic [15:0] bias_cycles, count_window;
    logic [7:0]  trim_samples, band_tolerance, fail_tolerance, lock_samples, lock_balance;
    logic [11:0] settle_cycles, inject_cycles, step_cycles, end_hold;
    logic [19:0] centre_limit;
    logic [4:0]  lock_windows;
    logic [3:0]  preset_band;
    logic [7:0]  preset_dac;
    logic [6:0]  preset_trim;
    logic [4:0]  preset_en;

    logic [3:0]  band;
    logic [7:0]  dac;
    logic [6:0]  trim;
    logic        bias_en, osc_en, inj_en, samp_en, tspc_en;
    logic [18:0] integ;
    logic [2:0]  state;
    logic        lock, lol, lol_cause, steady, fail;

    localparam int Outputs = 11;
    localparam int Seed = 20261220;

    string names[Outputs] = '{"band", "dac", "trim", "enables", "integ", "state", "lock", "lol", "lol_cause",
                              "steady", "fail"};
    bit    unknown[Outputs];
    int    checks = 0;
    int    seed = Seed;
    bit    visited[8];

    loiva_logic dut (.*);

    always #8 clk = !clk;

    function automatic bit has_unknown(input logic [18:0] value);
        return $isunknown(value);
    endfunction

    // note every output that holds an x or z bit
    task automatic look(input string when);
        logic [18:0] values[Outputs];
        values = '{19'(band), 19'(dac), 19'(trim), 19'({tspc_en, samp_en, inj_en, osc_en, bias_en}), integ,
                   19'(state), 19'(lock), 19'(lol), 19'(lol_cause), 19'(steady), 19'(fail)};
        checks++;
        for (int index = 0; index < Outputs; index++) begin
            if (has_unknown(values[index]) && !unknown[index]) begin
                unknown[index] = 1'b1;
                $display("unknown %s = %b %s", names[index], values[index], when);
            end
        end
    endtask

    // Unknown pins and lengths. The forced codes pass straight to the outputs while run is low,
    // so they stay unknown only while the sequencer runs.
    task automatic unknown_inputs(input bit forced);
        {samp, quad, div62, lol_clear, track_en} = 'x;
        {bias_cycles, count_window, trim_samples, band_tolerance, fail_tolerance, lock_samples} = 'x;
        {lock_balance, settle_cycles, inject_cycles, step_cycles, end_hold, centre_limit, lock_windows} = 'x;
        if (!forced) {preset_band, preset_dac, preset_trim, preset_en, skip_search} = 'x;
    endtask

    // Register values are known after reset (they come from the register block); pins are random.
    task automatic random_registers(input bit short);
        preset_band    = 4'($urandom(seed));
        preset_dac     = 8'($urandom(seed));
        preset_trim    = 7'($urandom(seed));
        preset_en      = 5'($urandom(seed));
        skip_search    = 1'($urandom(seed));
        bias_cycles    = short ? 16'($urandom(seed) % 8) : 16'd256;
        trim_samples   = short ? 8'($urandom(seed) % 16) : 8'd64;
        settle_cycles  = short ? 12'($urandom(seed) % 4) : 12'd32;
        count_window   = short ? 16'($urandom(seed) % 64) : 16'd6144;
        band_tolerance = 8'($urandom(seed) % 8);
        fail_tolerance = 8'($urandom(seed) % 64);
        inject_cycles  = short ? 12'($urandom(seed) % 8) : 12'd64;
        step_cycles    = short ? 12'($urandom(seed) % 16) : 12'd128;
        centre_limit   = short ? 20'($urandom(seed) % 4096) : 20'd65536;
        lock_samples   = short ? 8'($urandom(seed) % 32) : 8'd64;
        lock_windows   = 5'($urandom(seed));
        lock_balance   = 8'($urandom(seed) % 32);
        end_hold       = short ? 12'($urandom(seed) % 64) : 12'd1024;
    endtask

    task automatic random_pins();
        samp      = 1'($urandom(seed));
        quad      = 1'($urandom(seed));
        div62     = 1'($urandom(seed));
        lol_clear = ($urandom(seed) % 64) == 0;
        track_en  = 1'($urandom(seed));
    endtask

    // reset with unknown inputs, then run on random pins
    task automatic trial(input bit run_level, input bit short, input int cycles);
        if (!run_level) random_registers(short);
        unknown_inputs(!run_level);
        run = run_level;
        #3 rstn = 1'b0;
        repeat (3) @(posedge clk);
        #1 look($sformatf("in reset, run %0d", run_level));
        random_registers(short);
        random_pins();
        #1 look($sformatf("in reset with known registers, run %0d", run_level));
        @(negedge clk) rstn = 1'b1;
        for (int i = 0; i < cycles; i++) begin
            @(negedge clk);
            look($sformatf("%0d cycles after reset, run %0d, state %0d", i, run_level, state));
            if (!$isunknown(state)) visited[state] = 1'b1;
            random_pins();
            #4 div62 = 1'($urandom(seed));
        end
    endtask

    initial begin
        int count;
        run = 1'b1;
        rstn = 1'bx;
        unknown_inputs(1'b0);
        #5;
        trial(1'b1, 1'b1, 20000);
        trial(1'b1, 1'b0, 5000);
        trial(1'b0, 1'b0, 2000);
        trial(1'b1, 1'b1, 20000);

        count = 0;
        foreach (visited[index]) count += visited[index];
        $display("states_visited = %0d", count);
        count = 0;
        foreach (unknown[index]) count += unknown[index];
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
