// Loiva edge counter testbench

`timescale 1ns / 1fs

module tb_loiva_edge_counter;

    logic        clk = 1'b0;
    logic        rstn = 1'b1;
    logic        div62 = 1'b0;
    logic        start = 1'b0;
    logic [15:0] window = 16'd6144;
    logic        busy, done;
    logic [17:0] count;

    real divider_period = 16.0;
    bit  divider_running = 1'b0;
    int  failures = 0;
    int  gray_errors = 0;
    logic [17:0] gray_previous = '0;
    logic        counting_previous = 1'b0;

    loiva_edge_counter #(.Width(18)) dut (.*);

    always #8 clk = !clk;

    // divider clock, started at an odd phase
    initial begin
        #3.3;
        forever begin
            if (divider_running) #(divider_period / 2.0) div62 = !div62;
            else #1 div62 = 1'b0;
        end
    end

    // one bit of the Gray register changes at each divider edge
    always @(posedge div62) begin
        logic [17:0] changed;
        int bits;
        #0.1;
        changed = dut.divider_gray ^ gray_previous;
        bits = 0;
        for (int index = 0; index < 18; index++) bits += changed[index];
        // the edge that releases the divider's reset does not count yet
        if (counting_previous && bits != 1) gray_errors++;
        gray_previous = dut.divider_gray;
        counting_previous = rstn && dut.divider_rstn;
    end

    task automatic measure(input real period, input int cycles, input real settle);
        real expected;
        divider_period = period;
        window = 16'(cycles);
        #(settle);
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        wait (done);
        expected = divider_running ? cycles * 16.0 / period : 0.0;
        if (count > expected + 1.0 || count < expected - 1.0) begin
            failures++;
            $display("FAIL period %0.4f ns over %0d cycles: %0d, expected %0.2f", period, cycles, count, expected);
        end
        $display("period %0.4f ns, %0d cycles: count %0d, expected %0.2f", period, cycles, count, expected);
        @(negedge clk);
    endtask

    initial begin
        #1 rstn = 1'b0;
        #20 rstn = 1'b1;

        // stopped divider
        measure(16.0, 100, 0.0);

        divider_running = 1'b1;
        measure(16.0, 6144, 200.0);
        measure(16.0 * 24.0 / 24.001, 6144, 0.0);
        measure(16.0 * 1.04, 6144, 0.0);
        measure(16.0 / 1.04, 6144, 0.0);
        measure(16.0 * 1.0003, 6144, 0.0);
        measure(16.0, 40000, 0.0);
        measure(16.7, 1, 0.0);

        if (gray_errors != 0) begin
            failures++;
            $display("FAIL %0d divider edges changed other than one Gray bit", gray_errors);
        end
        if (failures == 0) $display("PASS tb_loiva_edge_counter");
        else $fatal(1, "FAIL tb_loiva_edge_counter: %0d checks", failures);
        $finish;
    end

endmodule
