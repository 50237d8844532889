// the sequencer and a small write and read-back driver on the macro's pins, run by ngspice through d_cosim
// d_cosim matches one input and one output vector to the bridges' node lists, first node on the top bit
`timescale 1ns / 1ps

module macro_seq #(
    parameter int SKEW_CODE = 2,
    // 3 runs an enrollment, 1 an authentication
    parameter int POWERUPS = 3
) (
    input  logic [17:0] from_macro,
    output logic [31:0] to_macro
);

    localparam int WAIT_CYCLES = 600;

    wire clk = from_macro[17];
    wire vdda_ok = from_macro[16];
    wire [15:0] q = from_macro[15:0];

    logic rst_n = 1'b1;
    logic enroll = 1'b0, authenticate = 1'b0, keep_power = 1'b0;
    logic busy, word_valid, word_is_mask;
    logic [15:0] word;
    logic ce, pwr_en, preset, ref_en;
    logic [3:0] a, skew;
    logic [1:0] skew_mode;

    mk_sequencer #(.SKEW_CODE(SKEW_CODE)) sequencer (
        .clk, .rst_n, .enroll, .authenticate, .keep_power, .busy, .word, .word_valid, .word_is_mask,
        .vdda_ok, .q, .ce, .a, .pwr_en, .preset, .skew_mode, .skew, .ref_en
    );

    // write and read-back driver, on the pins once enrollment is done
    logic driving = 1'b0, done = 1'b0;
    logic driver_ce = 1'b0, driver_we = 1'b0;
    logic [3:0] driver_a = '0;
    logic [15:0] driver_d = '0;

    assign to_macro = {done, driving ? driver_ce : ce, driver_we, driving ? driver_a : a, driver_d,
                       pwr_en, preset, skew_mode, skew, ref_en};

    // events for the post script, in ns; the pins moved one cycle before the edge that sees them
    int starts = 0;
    logic ce_before = 1'b0;
    always @(negedge clk) begin
        if (!driving && ce && !ce_before) begin
            $display("macro_seq: access_start = %0.3f mode = %0d", $realtime - 20.0, skew_mode);
            starts++;
        end
        ce_before <= ce;
    end

    // the rows that the sequencer streams, taken from its store once the last row has landed; streaming them
    // through the pins' clock would add 32 cycles of analog time
    task automatic dump_rows();
        for (int row = 0; row < 16; row++) begin
            $display("macro_seq: response row = %0d word = %h", row, sequencer.response[row]);
            if (POWERUPS == 3) $display("macro_seq: mask row = %0d word = %h", row, sequencer.stable[row]);
        end
    endtask

    initial begin
        // reset and start before the first rising edge at 20 ns
        #1 rst_n = 1'b0;
        #4 rst_n = 1'b1;
        enroll = POWERUPS == 3;
        authenticate = POWERUPS == 1;
        keep_power = 1'b1;
        @(negedge clk) begin
            enroll = 1'b0;
            authenticate = 1'b0;
        end

        for (int cycle = 0; cycle < WAIT_CYCLES && starts < POWERUPS; cycle++) @(negedge clk);
        for (int cycle = 0; cycle < 8 && sequencer.read_landed !== 1'b1; cycle++) @(negedge clk);
        for (int cycle = 0; cycle < 24 && sequencer.read_landed !== 1'b0; cycle++) @(negedge clk);
        if (starts == POWERUPS && sequencer.read_landed === 1'b0) dump_rows();
        else $display("macro_seq: the sequencer did not finish its power-ups");

        // two rows written and read back; Q is taken at the falling edge after each read
        @(negedge clk) begin
            driving = 1'b1;
            driver_ce = 1'b1;
            driver_we = 1'b1;
            driver_a = 4'd0;
            driver_d = 16'h5555;
            $display("macro_seq: write_start = %0.3f", $realtime);
        end
        @(negedge clk) begin
            driver_a = 4'd1;
            driver_d = 16'haaaa;
        end
        @(negedge clk) begin
            driver_we = 1'b0;
            driver_a = 4'd0;
            driver_d = '0;
        end
        @(negedge clk) driver_a = 4'd1;
        $display("macro_seq: readback row = 0 word = %h", q);
        @(negedge clk) driver_ce = 1'b0;
        $display("macro_seq: readback row = 1 word = %h", q);
        @(negedge clk) done = 1'b1;
        $display("macro_seq: done = %0.3f", $realtime);
    end

endmodule
