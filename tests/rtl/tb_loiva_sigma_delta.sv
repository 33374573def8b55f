// Loiva sigma-delta testbench

`timescale 1ns / 1ps

module tb_loiva_sigma_delta;

    logic        clk = 1'b0;
    logic        rstn = 1'b1;
    logic [18:0] value = '0;
    logic [7:0]  code;

    int failures = 0;

    loiva_sigma_delta dut (.*);

    task automatic tick();
        #8 clk = 1'b1;
        #8 clk = 1'b0;
    endtask

    // mean code over 2^11 clocks against the fraction
    task automatic average(input int integer_part, input int fraction);
        longint total = 0;
        longint target;
        value = 19'(integer_part * 2048 + fraction);
        tick();
        for (int i = 0; i < 2048; i++) begin
            tick();
            total += code;
            if (code != integer_part && code != integer_part + 1) begin
                failures++;
                $display("FAIL code %0d for %0d + %0d/2048", code, integer_part, fraction);
            end
        end
        target = longint'(integer_part) * 2048 + fraction;
        if (total > target + 1 || total < target - 1) begin
            failures++;
            $display("FAIL sum %0d against %0d", total, target);
        end
        $display("value %0d + %0d/2048: sum %0d, target %0d", integer_part, fraction, total, target);
    endtask

    initial begin
        #1 rstn = 1'b0;
        #3 rstn = 1'b1;
        average(100, 0);
        average(100, 1);
        average(100, 1024);
        average(100, 1365);
        average(100, 2047);
        average(0, 5);
        average(254, 2047);

        // saturation at 255
        value = {8'd255, 11'd1500};
        for (int i = 0; i < 100; i++) begin
            tick();
            if (code != 8'd255) begin
                failures++;
                $display("FAIL code %0d at the top end", code);
            end
        end
        $display("top end: code %0d", code);

        #3 rstn = 1'b0;
        #1 if (code != 8'd0) begin
            failures++;
            $display("FAIL code %0d in reset", code);
        end

        if (failures == 0) $display("PASS tb_loiva_sigma_delta");
        else $fatal(1, "FAIL tb_loiva_sigma_delta: %0d checks", failures);
        $finish;
    end

endmodule
