// ============================================================================
// hazel_cal.sv            Offset calibration, sinc2 output, overload clear
// ============================================================================

module hazel_cal (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               yp,
    input  logic               yn,
    output logic               short,
    output logic [6:0]         trim,
    output logic               clear,
    output logic               cal_done,
    output logic signed [15:0] data,
    output logic               data_valid
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam int          STEP_CYCLES  = 2048;
    localparam int          STAGE_CYCLES = 1024;
    localparam int          DECIMATION   = 128;
    localparam int          WIDTH        = 22;
    localparam int          CLEAR_CYCLES = 4;
    localparam int          CLEAR_START  = 3;
    localparam logic [6:0]  TRIM_START   = 7'd64;

    // In the loop model the longest run of equal nonzero codes is 10 at a DC input of 0.82 FS, 18
    // at 0.86 FS, where OTA1 already clips, and 23 at 0.9 FS. A diverged loop repeats one code for
    // thousands of cycles, so a run of 64 is more than three times the longest below 0.9 FS and
    // still clears within 125 us.
    localparam int          OVERLOAD_RUN = 64;

    // ------------------------------------------------------------------------
    // Reset, asserted at once and released on clk
    // ------------------------------------------------------------------------

    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // ------------------------------------------------------------------------
    // Quantizer code
    // ------------------------------------------------------------------------

    // Both latches high (possible at start-up) counts as the zero level.
    logic signed [1:0] code;

    always_comb
        case ({yp, yn})
            2'b10:   code = 2'sd1;
            2'b01:   code = -2'sd1;
            default: code = 2'sd0;
        endcase

    // ------------------------------------------------------------------------
    // Sinc2 integrators
    // ------------------------------------------------------------------------

    // Both integrators wrap modulo 2^WIDTH. A calibration step's result spans +-2^20 and the
    // decimated output +-2^14, so the combs recover either exactly.
    logic [WIDTH-1:0] integral1, integral2;
    logic [WIDTH-1:0] integral1_next, integral2_next;
    logic             integrator_clear;

    assign integral1_next = integral1 + WIDTH'(code);
    assign integral2_next = integral2 + integral1_next;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            integral1 <= '0;
            integral2 <= '0;
        end else if (integrator_clear) begin
            integral1 <= '0;
            integral2 <= '0;
        end else begin
            integral1 <= integral1_next;
            integral2 <= integral2_next;
        end

    // ------------------------------------------------------------------------
    // Successive approximation on trim
    // ------------------------------------------------------------------------

    // A step spans 2048 cycles from one trim change to the next. The integrators are cleared on
    // its first edge, so the window takes the 2047 codes that the new trim made, weighted
    // 1..1024..1, and the result is integral2 at the last edge minus twice its value at the
    // middle one.
    logic [10:0]             step_cycle;
    logic [6:0]              bit_mask;
    logic [WIDTH-1:0]        middle;
    logic signed [WIDTH-1:0] result;
    logic                    step_end;
    logic                    too_high;

    assign step_end         = !cal_done && step_cycle == 11'(STEP_CYCLES - 1);
    assign integrator_clear = step_end || (!cal_done && step_cycle == 11'd0);
    assign result           = integral2_next - (middle << 1);

    // A higher code moves the mean positive, so a positive result clears the bit under test.
    assign too_high = result > 0;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            step_cycle <= '0;
            bit_mask   <= 7'b1000000;
            middle     <= '0;
            trim       <= TRIM_START;
            short      <= 1'b1;
            cal_done   <= 1'b0;
        end else if (!cal_done) begin
            step_cycle <= step_cycle + 11'd1;
            if (step_cycle == 11'(STAGE_CYCLES - 1))
                middle <= integral2_next;
            if (step_end) begin
                trim     <= (too_high ? trim & ~bit_mask : trim) | (bit_mask >> 1);
                bit_mask <= bit_mask >> 1;
                if (bit_mask[0]) begin
                    short    <= 1'b0;
                    cal_done <= 1'b1;
                end
            end
        end

    // ------------------------------------------------------------------------
    // Decimated output
    // ------------------------------------------------------------------------

    // The first output after calibration has only half a window, so data_valid starts with the
    // second one, 256 cycles after cal_done.
    logic [6:0]  decimate_cycle;
    logic [15:0] comb1_last, comb2_last;
    logic [15:0] comb1;
    logic        window_full;

    assign comb1 = integral2_next[15:0] - comb1_last;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            decimate_cycle <= '0;
            comb1_last     <= '0;
            comb2_last     <= '0;
            window_full    <= 1'b0;
            data           <= '0;
            data_valid     <= 1'b0;
        end else begin
            data_valid <= 1'b0;
            if (cal_done) begin
                decimate_cycle <= decimate_cycle + 7'd1;
                if (decimate_cycle == 7'(DECIMATION - 1)) begin
                    comb1_last  <= integral2_next[15:0];
                    comb2_last  <= comb1;
                    data        <= comb1 - comb2_last;
                    data_valid  <= window_full;
                    window_full <= 1'b1;
                end
            end
        end

    // ------------------------------------------------------------------------
    // Clear at start-up and after overload
    // ------------------------------------------------------------------------

    // clear is a register output because it resets CI and the holds directly, so it must not
    // glitch. After reset it falls on the fourth rising edge after the first one (two go to the
    // synchronizer), a quarter cycle after the modulator bench releases it.
    logic [6:0]        run_length;
    logic signed [1:0] run_code;
    logic [2:0]        clear_left;
    logic              overload;

    assign overload = code != 0 && code == run_code && run_length == 7'(OVERLOAD_RUN - 1);

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            run_length <= '0;
            run_code   <= '0;
            clear_left <= 3'(CLEAR_START);
            clear      <= 1'b1;
        end else if (clear_left != 0) begin
            run_length <= '0;
            run_code   <= '0;
            clear_left <= clear_left - 3'd1;
            clear      <= clear_left != 3'd1;
        end else if (overload) begin
            run_length <= '0;
            run_code   <= '0;
            clear_left <= 3'(CLEAR_CYCLES);
            clear      <= 1'b1;
        end else begin
            run_code   <= code;
            run_length <= code == 0 ? 7'd0 : code == run_code ? run_length + 7'd1 : 7'd1;
        end

endmodule
