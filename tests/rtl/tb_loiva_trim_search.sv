// Loiva trim search testbench

`timescale 1ns / 1ps

module tb_loiva_trim_search;

    logic        clk = 1'b0;
    logic        rstn = 1'b1;
    logic        start = 1'b0;
    logic        samp = 1'b0;
    logic [7:0]  samples = 8'd64;
    logic [11:0] settle_cycles = 12'd4;
    logic        busy, done, end_code;
    logic [6:0]  trim;

    real offset_mv = 0.0;
    real noise_mv = 0.0;
    int  failures = 0;

    loiva_trim_search dut (.*);

    always #8 clk = !clk;

    // comparator whose threshold rises 2 mV a trim code
    always @(posedge clk) begin
        real noise;
        noise = noise_mv * (($urandom % 2001) / 1000.0 - 1.0);
        samp <= offset_mv + noise - 2.0 * $signed(trim) > 0.0;
    end

    task automatic search(input real offset, input real noise, input int low, input int high, input bit at_end);
        int cycles = 0;
        offset_mv = offset;
        noise_mv = noise;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        while (!done) begin
            @(negedge clk);
            cycles++;
        end
        if ($signed(trim) < low || $signed(trim) > high || end_code != at_end) begin
            failures++;
            $display("FAIL offset %0.1f mV: trim %0d, end %0d, expected %0d to %0d, end %0d",
                     offset, $signed(trim), end_code, low, high, at_end);
        end
        $display("offset %0.1f mV noise %0.1f mV: trim %0d end %0d after %0d cycles", offset, noise,
                 $signed(trim), end_code, cycles);
    endtask

    initial begin
        #1 rstn = 1'b0;
        #20 rstn = 1'b1;
        if (trim != 7'd0) begin
            failures++;
            $display("FAIL trim %0d after reset", $signed(trim));
        end

        search(37.0, 0.0, 18, 19, 1'b0);
        search(-50.0, 0.0, -26, -25, 1'b0);
        search(0.5, 0.0, 0, 1, 1'b0);
        search(-0.5, 0.0, -1, 0, 1'b0);
        search(21.0, 1.0, 9, 11, 1'b0);
        search(200.0, 0.0, 63, 63, 1'b1);
        search(-200.0, 0.0, -64, -64, 1'b1);

        // a short majority
        samples = 8'd8;
        search(-11.0, 0.0, -6, -5, 1'b0);

        if (failures == 0) $display("PASS tb_loiva_trim_search");
        else $fatal(1, "FAIL tb_loiva_trim_search: %0d checks", failures);
        $finish;
    end

endmodule
