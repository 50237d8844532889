`timescale 1ns / 1ps

module tb_reset;

    parameter int SKEW_CODE = 2;
    localparam real PERIOD_NS = 20.0;

    logic clk = 1'b0;
    logic rst_n;
    logic enroll = 1'b0, authenticate = 1'b0, keep_power = 1'b0;
    logic busy, word_valid, word_is_mask;
    logic [15:0] word;
    logic vdda_ok;
    logic [15:0] q;
    logic ce, pwr_en, preset, ref_en;
    logic [3:0] a, skew;
    logic [1:0] skew_mode;

    always #(PERIOD_NS / 2) clk = ~clk;

    mk_sequencer #(.SKEW_CODE(SKEW_CODE)) dut (
        .clk, .rst_n, .enroll, .authenticate, .keep_power, .busy, .word, .word_valid, .word_is_mask,
        .vdda_ok, .q, .ce, .a, .pwr_en, .preset, .skew_mode, .skew, .ref_en
    );

    mk_macro_model macro (
        .clk, .ce, .we(1'b0), .a, .d(16'h0000), .q, .pwr_en, .vdda_ok, .preset, .skew_mode, .skew, .ref_en
    );

    wire [32:0] outputs = {busy, word, word_valid, word_is_mask, ce, a, pwr_en, preset, skew_mode, skew, ref_en};
    logic [32:0] unknown = '0;
    logic checking = 1'b0;
    int checks = 0;

    // every output bit, just after each clock edge and while reset is held
    always @(clk or rst_n) begin
        #1;
        if (checking) begin
            checks++;
            for (int bit_index = 0; bit_index < 33; bit_index++)
                if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) unknown[bit_index] = 1'b1;
        end
    end

    task automatic wait_idle(input int cycles);
        for (int cycle = 0; cycle < cycles && busy !== 1'b0; cycle++) @(posedge clk);
    endtask

    initial begin
        for (int index = 0; index < 256; index++) macro.offset[index] = (index % 7) - 3.0;

        // reset from power-on, with the clock running and Q still unknown
        #3 rst_n = 1'b0;
        checking = 1'b1;
        repeat (3) @(posedge clk);
        #3 rst_n = 1'b1;
        repeat (4) @(posedge clk);

        // one authentication through to its last word
        @(negedge clk) authenticate = 1'b1;
        @(negedge clk) authenticate = 1'b0;
        wait_idle(200);

        // reset in the middle of a power-up
        @(negedge clk) enroll = 1'b1;
        @(negedge clk) enroll = 1'b0;
        repeat (12) @(posedge clk);
        @(negedge clk) rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #3 rst_n = 1'b1;
        repeat (4) @(posedge clk);

        $display("reset_checks = %0d", checks);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
