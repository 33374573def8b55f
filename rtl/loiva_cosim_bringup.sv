// Loiva bring-up for d_cosim

// The vectors are those of loiva_cosim_sequence, so a model deck takes either library. The APB
// master makes the transfers that the C routine (firmware/bringup.c) asks for through
// bringup_bus, one at a time: setup, access, then an idle edge that returns the response and
// takes the next request. lol_clear is not used, since the routine clears lol by reading STATUS.

module loiva_cosim_bringup (
    input  logic [5:0]  inputs,
    output logic [31:0] outputs
);

    // request {valid, write, 8'b0, address[5:0], data[15:0]}; response {valid, pslverr, prdata}
    import "DPI-C" function int bringup_bus(input int cycle, input int response);

    localparam logic [1:0] Idle   = 2'd0;
    localparam logic [1:0] Setup  = 2'd1;
    localparam logic [1:0] Access = 2'd2;

    logic        clk;
    logic        rstn;
    logic        psel;
    logic        penable;
    logic        pwrite;
    logic [5:0]  paddr;
    logic [15:0] pwdata;
    logic [15:0] prdata;
    logic        pready;
    logic        pslverr;
    logic [1:0]  phase;
    logic [31:0] cycle;
    logic [31:0] response;

    assign clk  = inputs[5];
    assign rstn = inputs[4];

    // APB master
    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            phase    <= Idle;
            psel     <= 1'b0;
            penable  <= 1'b0;
            pwrite   <= 1'b0;
            paddr    <= '0;
            pwdata   <= '0;
            cycle    <= '0;
            response <= '0;
        end else begin : master
            // bits 29:22 of a request are zero
            /* verilator lint_off UNUSEDSIGNAL */
            logic [31:0] request;
            /* verilator lint_on UNUSEDSIGNAL */
            cycle <= cycle + 32'd1;
            case (phase)
                Idle: begin
                    request  = bringup_bus(cycle, response);
                    response <= '0;
                    if (request[31]) begin
                        psel    <= 1'b1;
                        pwrite  <= request[30];
                        paddr   <= request[21:16];
                        pwdata  <= request[15:0];
                        phase   <= Setup;
                    end
                end
                Setup: begin
                    penable <= 1'b1;
                    phase   <= Access;
                end
                default: begin
                    if (pready) begin
                        response <= {14'd0, 1'b1, pslverr, prdata};
                        psel     <= 1'b0;
                        penable  <= 1'b0;
                        phase    <= Idle;
                    end
                end
            endcase
        end
    end

    loiva_control control (
        .clk       (clk),
        .rstn      (rstn),
        .samp      (inputs[3]),
        .quad      (inputs[2]),
        .div62     (inputs[1]),
        .psel      (psel),
        .penable   (penable),
        .pwrite    (pwrite),
        .paddr     (paddr),
        .pwdata    (pwdata),
        .prdata    (prdata),
        .pready    (pready),
        .pslverr   (pslverr),
        .band      (outputs[31:28]),
        .dac       (outputs[27:20]),
        .trim      (outputs[19:13]),
        .tspc_en   (outputs[12]),
        .samp_en   (outputs[11]),
        .inj_en    (outputs[10]),
        .osc_en    (outputs[9]),
        .bias_en   (outputs[8]),
        .lock      (outputs[7]),
        .lol       (outputs[6]),
        .fail      (outputs[5]),
        .state     (outputs[4:2]),
        .steady    (outputs[1]),
        .lol_cause (outputs[0])
    );

    logic unused;
    assign unused = inputs[0];

endmodule
