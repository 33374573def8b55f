// Loiva d_cosim wrapper testbench

`timescale 1ns / 1ps

module tb_loiva_cosim;

    localparam int Code = 90;

    logic        clk = 1'b0;
    logic        rstn = 1'b1;
    logic        samp = 1'b0;
    logic        quad = 1'b0;
    logic        track_en = 1'b0;
    logic        half = 1'b0;
    logic [3:0]  band = 4'b1010;
    logic [7:0]  dac = 8'(Code);
    logic [6:0]  trim = 7'b1000101;
    logic [4:0]  enables = 5'b10111;
    logic [31:0] outputs;
    logic [7:0]  dac_out;

    int failures = 0;

    loiva_cosim dut (
        .inputs  ({clk, rstn, samp, quad, track_en, band, dac, trim, enables, half}),
        .outputs (outputs)
    );

    assign dac_out = outputs[27:20];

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

    // A reset, then the DAC code at each of count clocks: its sum, its two
    // extremes and how often it changes.
    task automatic run(input bit with_half, input bit tracking, input int count,
                       output longint total, output int low, output int high, output int changes);
        int previous;
        half = with_half;
        track_en = tracking;
        #1 rstn = 1'b0;
        #3 rstn = 1'b1;
        check(dac_out == 8'(Code), $sformatf("half %0d: dac %0d before the first edge", with_half, dac_out));
        repeat (2) begin
            tick();
            check(dac_out == 8'(Code) || (with_half && dac_out == 8'(Code + 1)),
                  $sformatf("half %0d: dac %0d while the preset loads", with_half, dac_out));
        end
        total = 0;
        low = 255;
        high = 0;
        changes = 0;
        previous = dac_out;
        for (int i = 0; i < count; i++) begin
            tick();
            total += dac_out;
            if (dac_out < low) low = dac_out;
            if (dac_out > high) high = dac_out;
            if (dac_out != previous) changes++;
            previous = dac_out;
        end
        $display("half %0d track %0d: %0d clocks, codes %0d to %0d, sum %0d, %0d changes",
                 with_half, tracking, count, low, high, total, changes);
    endtask

    initial begin
        longint total;
        int low, high, changes;

        // preset code alone
        run(1'b0, 1'b0, 256, total, low, high, changes);
        check(low == Code && high == Code, "without half the code moved");

        // half a code above the preset, not tracking
        run(1'b1, 1'b0, 256, total, low, high, changes);
        check(low == Code && high == Code + 1, "half does not dither between the code and the code above");
        check(changes == 256, "half does not alternate at every clock");
        check(total >= 256 * Code + 127 && total <= 256 * Code + 129,
              $sformatf("half: mean %0d/256 above the code, 128/256 expected", total - 256 * Code));

        // half while tracking on balanced decisions
        samp = 1'b1;
        quad = 1'b0;
        fork
            run(1'b1, 1'b1, 256, total, low, high, changes);
            forever begin
                @(negedge clk) samp = !samp;
            end
        join_any
        disable fork;
        check(low == Code && high == Code + 1, "half while tracking leaves the code and the code above");
        check(total >= 256 * Code + 126 && total <= 256 * Code + 130,
              $sformatf("half while tracking: mean %0d/256 above the code, 128/256 expected",
                        total - 256 * Code));

        // presets that pass through
        check(outputs[31:28] == band, "band");
        check(outputs[19:13] == trim, "trim");
        check(outputs[12:8] == enables, "enables");

        if (failures == 0) $display("PASS tb_loiva_cosim");
        else $fatal(1, "FAIL tb_loiva_cosim: %0d checks", failures);
        $finish;
    end

endmodule
