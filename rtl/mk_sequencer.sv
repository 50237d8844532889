module mk_sequencer #(
    parameter int SKEW_CODE = 2
) (
    input  logic        clk,
    input  logic        rst_n,

    // host
    input  logic        enroll,
    input  logic        authenticate,
    input  logic        keep_power,
    output logic        busy,
    output logic [15:0] word,
    output logic        word_valid,
    output logic        word_is_mask,

    // macro
    input  logic        vdda_ok,
    input  logic [15:0] q,
    output logic        ce,
    output logic [3:0]  a,
    output logic        pwr_en,
    output logic        preset,
    output logic [1:0]  skew_mode,
    output logic [3:0]  skew,
    output logic        ref_en
);

    localparam int DISCHARGE_CYCLES = 2;
    localparam int PRESET_CYCLES = 3;
    localparam int RELEASE_CYCLES = 4;
    localparam int SETTLE_CYCLES = 2;
    localparam int ROWS = 16;

    localparam logic [1:0] PLAIN = 2'b00;
    localparam logic [1:0] TOWARD_ZERO = 2'b01;
    localparam logic [1:0] TOWARD_ONE = 2'b10;

    typedef enum logic [3:0] {
        IDLE,
        DISCHARGE,
        PRESET,
        RELEASE,
        RAMP,
        SETTLE,
        CLEAR,
        READ,
        DRAIN,
        STREAM_RESPONSE,
        STREAM_MASK
    } state_t;

    state_t state;
    logic [3:0] count;
    logic [1:0] mode;
    logic enrolling;

    // vdda_ok comes from the macro's analog detector, asynchronous to clk
    logic [1:0] vdda_ok_sync;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) vdda_ok_sync <= '0;
        else vdda_ok_sync <= {vdda_ok_sync[0], vdda_ok};
    wire vdda_ready = vdda_ok_sync[1];

    // core controls, moved to the pins at the next falling edge
    logic ce_next, pwr_en_next, preset_next, ref_en_next;
    logic [3:0] row_next;
    logic [1:0] skew_mode_next;

    // read data: the macro reads at the rising edge after the pins move and holds Q until its next read,
    // so Q is taken at the falling edge in the middle of that window
    logic [15:0] q_taken;
    logic read_landed;
    logic [1:0] landed_mode;

    // two bits a cell, kept as rotating row registers; row 0 is at index 0 after every 16 shifts
    logic [15:0] response [ROWS];
    logic [15:0] stable [ROWS];

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) q_taken <= '0;
        else q_taken <= q;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            read_landed <= 1'b0;
            landed_mode <= PLAIN;
        end else begin
            read_landed <= state == READ;
            landed_mode <= mode;
        end

    // sequence
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= IDLE;
            count <= '0;
            mode <= PLAIN;
            enrolling <= 1'b0;
            ce_next <= 1'b0;
            pwr_en_next <= 1'b0;
            preset_next <= 1'b0;
            ref_en_next <= 1'b0;
            row_next <= '0;
            skew_mode_next <= PLAIN;
            word_valid <= 1'b0;
            word_is_mask <= 1'b0;
            word <= '0;
        end else begin
            word_valid <= 1'b0;
            case (state)
                IDLE:
                    if (enroll || authenticate) begin
                        enrolling <= enroll;
                        mode <= PLAIN;
                        state <= DISCHARGE;
                        count <= '0;
                        pwr_en_next <= 1'b0;
                    end

                DISCHARGE:
                    if (count == DISCHARGE_CYCLES - 1) begin
                        state <= PRESET;
                        count <= '0;
                        preset_next <= 1'b1;
                        ref_en_next <= mode != PLAIN;
                        skew_mode_next <= mode;
                    end else count <= count + 1'b1;

                PRESET:
                    if (count == PRESET_CYCLES - 1) begin
                        state <= RELEASE;
                        count <= '0;
                        preset_next <= 1'b0;
                    end else count <= count + 1'b1;

                RELEASE:
                    if (count == RELEASE_CYCLES - 1) begin
                        state <= RAMP;
                        count <= '0;
                        pwr_en_next <= 1'b1;
                    end else count <= count + 1'b1;

                RAMP:
                    if (vdda_ready) state <= SETTLE;

                SETTLE:
                    if (count == SETTLE_CYCLES - 1) begin
                        state <= CLEAR;
                        count <= '0;
                        ce_next <= 1'b1;
                        row_next <= '0;
                        ref_en_next <= 1'b0;
                    end else count <= count + 1'b1;

                CLEAR:
                    state <= READ;

                // between power-ups the next discharge starts while the last row lands, because the macro
                // holds Q on the ungated supply
                READ: begin
                    row_next <= count + 1'b1;
                    count <= count + 1'b1;
                    if (count == ROWS - 1) begin
                        ce_next <= 1'b0;
                        row_next <= '0;
                        count <= '0;
                        if (enrolling && mode != TOWARD_ONE) begin
                            mode <= mode == PLAIN ? TOWARD_ZERO : TOWARD_ONE;
                            state <= DISCHARGE;
                            pwr_en_next <= 1'b0;
                        end else state <= DRAIN;
                    end
                end

                DRAIN:
                    if (!read_landed) begin
                        state <= STREAM_RESPONSE;
                        pwr_en_next <= keep_power;
                        skew_mode_next <= PLAIN;
                    end

                STREAM_RESPONSE: begin
                    word <= response[0];
                    word_valid <= 1'b1;
                    word_is_mask <= 1'b0;
                    count <= count + 1'b1;
                    if (count == ROWS - 1) begin
                        if (enrolling) state <= STREAM_MASK;
                        else state <= IDLE;
                    end
                end

                STREAM_MASK: begin
                    word <= stable[0];
                    word_valid <= 1'b1;
                    word_is_mask <= 1'b1;
                    count <= count + 1'b1;
                    if (count == ROWS - 1) state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end

    assign busy = state != IDLE;

    // cell store
    wire shift_response = read_landed || state == STREAM_RESPONSE;
    wire shift_stable = (read_landed && landed_mode != PLAIN) || state == STREAM_MASK;

    logic [15:0] response_in, stable_in;
    always_comb begin
        response_in = response[0];
        stable_in = stable[0];
        if (read_landed && landed_mode == PLAIN) response_in = q_taken;
        if (read_landed && landed_mode == TOWARD_ZERO) stable_in = response[0] & q_taken;
        if (read_landed && landed_mode == TOWARD_ONE) stable_in = stable[0] | (~response[0] & ~q_taken);
    end

    always_ff @(posedge clk) begin
        if (shift_response) begin
            for (int row = 0; row < ROWS - 1; row++) response[row] <= response[row + 1];
            response[ROWS - 1] <= response_in;
        end
        if (shift_stable) begin
            for (int row = 0; row < ROWS - 1; row++) stable[row] <= stable[row + 1];
            stable[ROWS - 1] <= stable_in;
        end
    end

    // macro pins move at the falling edge, half a cycle from the macro's rising edge on both sides
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            ce <= 1'b0;
            a <= '0;
            pwr_en <= 1'b0;
            preset <= 1'b0;
            skew_mode <= PLAIN;
            ref_en <= 1'b0;
        end else begin
            ce <= ce_next;
            a <= row_next;
            pwr_en <= pwr_en_next;
            preset <= preset_next;
            skew_mode <= skew_mode_next;
            ref_en <= ref_en_next;
        end

    assign skew = 4'(SKEW_CODE);

endmodule
