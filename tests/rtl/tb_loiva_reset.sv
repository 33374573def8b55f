// Loiva logic reset test

`timescale 1ns / 1ps

module tb_loiva_reset;

    logic        clk = 1'b0;
    logic        rstn;
    logic        samp, quad, div62;
    logic        psel, penable, pwrite;
    logic [5:0]  paddr;
    logic [15:0] pwdata;

    logic [15:0] prdata;
    logic        pready, pslverr;
    logic [3:0]  band;
    logic [7:0]  dac;
    logic [6:0]  trim;
    logic        bias_en, osc_en, inj_en, samp_en, tspc_en;
    logic [2:0]  state;
    logic        lock, lol, lol_cause, steady, fail;

    localparam int Outputs = 18;
    localparam int Seed = 20261220;

    // register addresses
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

    string names[Outputs] = '{"band", "dac", "trim", "enables", "state", "lock", "lol", "lol_cause", "steady",
                              "fail", "prdata", "pready", "pslverr", "integ", "fail_cause", "count",
                              "search_error", "lol_clear"};
    bit    unknown[Outputs];
    int    checks = 0;
    int    reads = 0;
    int    errors_seen = 0;
    int    seed = Seed;
    bit    visited[8];

    // bus phase of the random reads: 0 idle, 1 setup, 2 access
    int    phase = 0;

    loiva_control dut (.*);

    always #8 clk = !clk;

    // note every output that holds an x or z bit
    task automatic look(input string when);
        logic [18:0] values[Outputs];
        values = '{19'(band), 19'(dac), 19'(trim), 19'({tspc_en, samp_en, inj_en, osc_en, bias_en}), 19'(state),
                   19'(lock), 19'(lol), 19'(lol_cause), 19'(steady), 19'(fail), 19'(prdata), 19'(pready),
                   19'(pslverr), dut.logic_core.integ, 19'(dut.logic_core.fail_cause), 19'(dut.logic_core.count),
                   19'(dut.logic_core.search_error), 19'(dut.lol_clear)};
        checks++;
        for (int index = 0; index < Outputs; index++) begin
            if ($isunknown(values[index]) && !unknown[index]) begin
                unknown[index] = 1'b1;
                $display("unknown %s = %b %s", names[index], values[index], when);
            end
        end
    endtask

    // An APB master holds psel low in reset; every other pin is unknown.
    task automatic unknown_inputs();
        {samp, quad, div62} = 'x;
        {pwrite, paddr, pwdata} = 'x;
        psel    = 1'b0;
        penable = 1'b0;
    endtask

    task automatic write_register(input logic [5:0] address, input logic [15:0] value);
        @(negedge clk);
        psel    = 1'b1;
        penable = 1'b0;
        pwrite  = 1'b1;
        paddr   = address;
        pwdata  = value;
        @(negedge clk);
        penable = 1'b1;
        @(negedge clk);
        psel    = 1'b0;
        penable = 1'b0;
    endtask

    // Read every address once, from the top, so that each held word of a pair is read before the word
    // that loads it; read data and error are looked at in the access phase.
    task automatic read_every_address(input string when);
        for (int address = 63; address >= 0; address--) begin
            @(negedge clk);
            psel    = 1'b1;
            penable = 1'b0;
            pwrite  = 1'b0;
            paddr   = 6'(address);
            @(negedge clk);
            penable = 1'b1;
            #1 look($sformatf("reading %h %s", address, when));
            @(negedge clk);
            psel    = 1'b0;
            penable = 1'b0;
        end
    endtask

    // Short lengths visit every state; the reset values keep the sequencer in its first states.
    task automatic random_registers(input bit short, input bit run_level);
        write_register(Force, 16'($urandom(seed)));
        write_register(ForceTrim, 16'($urandom(seed)));
        if (short) begin
            write_register(BiasCycles, 16'($urandom(seed) % 8));
            write_register(TrimSamples, 16'($urandom(seed) % 16));
            write_register(SettleCycles, 16'($urandom(seed) % 4));
            write_register(CountWindow, 16'($urandom(seed) % 64));
            write_register(Tolerance, {8'($urandom(seed) % 64), 8'($urandom(seed) % 8)});
            write_register(InjectCycles, 16'($urandom(seed) % 8));
            write_register(StepCycles, 16'($urandom(seed) % 16));
            write_register(CentreLimitLow, 16'($urandom(seed) % 4096));
            write_register(CentreLimitHigh, 16'd0);
            write_register(LockWindow, {3'd0, 5'($urandom(seed) % 2), 8'($urandom(seed) % 32)});
            write_register(LockBalance, 16'($urandom(seed) % 32));
            write_register(EndHold, 16'($urandom(seed) % 64));
        end else begin
            write_register(LockWindow, {3'd0, 5'($urandom(seed)), 8'd64});
        end
        write_register(Control, {3'd0, 5'($urandom(seed)), 5'd0, 1'($urandom(seed)), 1'($urandom(seed)), run_level});
    endtask

    task automatic random_pins();
        samp  = 1'($urandom(seed));
        quad  = 1'($urandom(seed));
        div62 = 1'($urandom(seed));
    endtask

    // a read of a random address, mapped or not, now and then
    task automatic random_bus();
        case (phase)
            0: begin
                if ($urandom(seed) % 4 == 0) begin
                    psel    = 1'b1;
                    penable = 1'b0;
                    pwrite  = 1'b0;
                    paddr   = 6'($urandom(seed));
                    pwdata  = 'x;
                    phase   = 1;
                end
            end
            1: begin
                penable = 1'b1;
                phase   = 2;
            end
            default: begin
                reads++;
                errors_seen += pslverr === 1'b1;
                psel    = 1'b0;
                penable = 1'b0;
                phase   = 0;
            end
        endcase
    endtask

    // reset with unknown inputs, program the registers, then run on random pins and reads
    task automatic trial(input bit run_level, input bit short, input int cycles);
        unknown_inputs();
        phase = 0;
        #3 rstn = 1'b0;
        repeat (3) @(posedge clk);
        #1 look($sformatf("in reset, run %0d", run_level));
        random_pins();
        @(negedge clk) rstn = 1'b1;
        #1 look("after reset, registers at their reset values");
        read_every_address("after reset");
        random_registers(short, run_level);
        for (int i = 0; i < cycles; i++) begin
            @(negedge clk);
            look($sformatf("%0d cycles after programming, run %0d, state %0d", i, run_level, state));
            if (!$isunknown(state)) visited[state] = 1'b1;
            random_pins();
            random_bus();
            #4 div62 = 1'($urandom(seed));
        end
        @(negedge clk);
        psel    = 1'b0;
        penable = 1'b0;
    endtask

    initial begin
        int count;
        rstn = 1'bx;
        unknown_inputs();
        #5;
        trial(1'b1, 1'b1, 20000);
        trial(1'b1, 1'b0, 5000);
        trial(1'b0, 1'b0, 2000);
        trial(1'b1, 1'b1, 20000);

        count = 0;
        foreach (visited[index]) count += visited[index];
        $display("states_visited = %0d", count);
        foreach (visited[index]) if (!visited[index]) $display("state %0d not visited", index);
        $display("reads = %0d", reads);
        $display("unmapped_reads = %0d", errors_seen);
        count = 0;
        foreach (unknown[index]) count += unknown[index];
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
