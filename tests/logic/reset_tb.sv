// ============================================================================
// reset_tb.sv             Unknown output bits after reset, Icarus
// ============================================================================

module reset_tb;

    localparam real PERIOD       = 1953.125;
    localparam int  OUTPUT_BITS  = 27;
    localparam int  RESET_CYCLES = 16;
    localparam int  UNKNOWN_IN   = 10;
    localparam int  RUN_CYCLES   = 7 * 2048 + 2048;
    localparam int  OVERLOAD_AT  = 7 * 2048 + 1024;
    localparam int  OVERLOAD_LEN = 200;

    logic               clk;
    logic               rst_n;
    logic               yp, yn;
    logic               short, clear, cal_done, data_valid;
    logic [6:0]         trim;
    logic signed [15:0] data;

    hazel_cal dut (.*);

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown;
    logic [15:0]            lfsr;
    int                     cycle;
    int                     count;
    int                     valid_seen;
    int                     clear_seen;
    int                     checked;
    bit                     checking;

    assign outputs = {short, trim, clear, cal_done, data, data_valid};

    // ------------------------------------------------------------------------
    // Clock, unknown before it starts
    // ------------------------------------------------------------------------

    initial begin
        clk = 1'bx;
        #(3 * PERIOD);
        clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    // ------------------------------------------------------------------------
    // Quantizer codes, unknown at first, then pseudo-random with a full-scale run
    // ------------------------------------------------------------------------

    always @(negedge clk) begin
        if (cycle < UNKNOWN_IN) begin
            yp <= 1'bx;
            yn <= 1'bx;
        end else if (cycle >= RESET_CYCLES + OVERLOAD_AT && cycle < RESET_CYCLES + OVERLOAD_AT + OVERLOAD_LEN) begin
            yp <= 1'b1;
            yn <= 1'b0;
        end else begin
            lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            yp   <= lfsr[0] & ~lfsr[1];
            yn   <= lfsr[1] & ~lfsr[0];
        end
    end

    // ------------------------------------------------------------------------
    // Unknown output bits, from two cycles into reset to the end
    // ------------------------------------------------------------------------

    always @(negedge clk) begin
        if (checking) begin
            checked++;
            for (int i = 0; i < OUTPUT_BITS; i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                    unknown[i] = 1'b1;
            if (data_valid === 1'b1) valid_seen++;
            if (clear === 1'b1 && cal_done === 1'b1) clear_seen++;
        end
        cycle++;
    end

    initial begin
        unknown    = '0;
        lfsr       = 16'hace1;
        cycle      = 0;
        valid_seen = 0;
        clear_seen = 0;
        checked    = 0;
        checking   = 0;
        yp         = 1'bx;
        yn         = 1'bx;
        rst_n      = 1'b1;
        #(0.3 * PERIOD) rst_n = 1'b0;
        #(4.7 * PERIOD) checking = 1;

        // release between edges, as an outside reset does
        wait (cycle == RESET_CYCLES);
        #(0.3 * PERIOD) rst_n = 1'b1;

        wait (cycle == RESET_CYCLES + RUN_CYCLES);
        count = 0;
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (unknown[i]) begin
                count++;
                $display("unknown output bit %0d", i);
            end
        $display("checked_cycles = %0d", checked);
        $display("valid_strobes = %0d", valid_seen);
        $display("overload_clear_cycles = %0d", clear_seen);
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
