`timescale 1ns / 1ps

module tb_sequencer;

    parameter int SKEW_CODE = 2;
    localparam real PERIOD_NS = 20.0;
    localparam real VDD_MV = 1200.0;
    localparam int TIMEOUT_CYCLES = 400;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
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

    mk_macro_model #(.VDD_MV(VDD_MV)) macro (
        .clk, .ce, .we(1'b0), .a, .d(16'h0000), .q, .pwr_en, .vdda_ok, .preset, .skew_mode, .skew, .ref_en
    );

    int failures = 0;
    real vsk;
    logic [15:0] expected_response [16];
    logic [15:0] expected_mask [16];

    task automatic fail(input string what);
        failures++;
        $display("bench: %0.1f ns: %s", $realtime, what);
    endtask

    // flip points: a fixed-seed spread of about 22 mV, and cells just either side of both skews and of zero
    task automatic set_cells();
        int seed = 20261224;
        real sum;
        real near [8];
        near = '{vsk + 0.3, vsk - 0.3, -vsk + 0.3, -vsk - 0.3, 0.2, -0.2, vsk + 0.05, -vsk - 0.05};
        for (int index = 0; index < 256; index++) begin
            sum = 0.0;
            for (int draw = 0; draw < 12; draw++) sum += $dist_uniform(seed, -1000, 1000) / 1000.0;
            macro.offset[index] = 22.0 * sum / 2.0;
        end
        for (int index = 0; index < 8; index++) macro.offset[17 * index + 3] = near[index];
        for (int index = 0; index < 8; index++) macro.offset[31 * index + 130] = near[7 - index];
    endtask

    // stable when the cell holds against the opposing skew
    task automatic expect_words();
        int stable_cells = 0;
        for (int row = 0; row < 16; row++)
            for (int column = 0; column < 16; column++) begin
                automatic real x = macro.offset[16 * row + column];
                expected_response[row][column] = x > 0.0;
                expected_mask[row][column] = x > vsk || x <= -vsk;
                stable_cells += expected_mask[row][column];
            end
        $display("bench: %0d of 256 cells stable at code %0d (%0.2f mV)", stable_cells, SKEW_CODE, vsk);
    endtask

    task automatic collect(input int responses, input int masks);
        int seen_responses = 0, seen_masks = 0, cycles = 0;
        while (busy !== 1'b1 && cycles < 4) begin
            @(posedge clk);
            cycles++;
        end
        if (busy !== 1'b1) fail("the sequencer did not start");
        cycles = 0;
        while (busy === 1'b1 && cycles < TIMEOUT_CYCLES * 3) begin
            @(posedge clk);
            #1;
            cycles++;
            if (word_valid === 1'b1) begin
                if (word_is_mask === 1'b0) begin
                    if (seen_masks) fail("response word after a mask word");
                    if (seen_responses < 16 && word !== expected_response[seen_responses])
                        fail($sformatf("response row %0d: %h, expected %h", seen_responses, word,
                                       expected_response[seen_responses]));
                    seen_responses++;
                end else begin
                    if (seen_masks < 16 && word !== expected_mask[seen_masks])
                        fail($sformatf("mask row %0d: %h, expected %h", seen_masks, word, expected_mask[seen_masks]));
                    seen_masks++;
                end
            end else if (word_valid !== 1'b0) fail("word_valid unknown");
        end
        if (busy === 1'b1) fail("the sequencer did not finish");
        if (seen_responses != responses) fail($sformatf("%0d response words, expected %0d", seen_responses, responses));
        if (seen_masks != masks) fail($sformatf("%0d mask words, expected %0d", seen_masks, masks));
    endtask

    task automatic start(input logic enrollment, input logic powered);
        @(negedge clk);
        keep_power = powered;
        enroll = enrollment;
        authenticate = !enrollment;
        @(negedge clk);
        enroll = 1'b0;
        authenticate = 1'b0;
    endtask

    initial begin
        vsk = (SKEW_CODE + 1) * VDD_MV / 256.0;
        set_cells();
        expect_words();

        // VDDA_OK a power-up: the second comes later than any fixed count of the macro bench
        macro.ok_delay = '{12, 30, 8, 17, 5, 22, 12, 12};

        #1 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #3 rst_n = 1'b1;
        repeat (2) @(posedge clk);

        // enrollment: plain, toward 0, toward 1
        start(1'b1, 1'b0);
        collect(16, 16);
        repeat (3) @(posedge clk);
        if (pwr_en !== 1'b0) fail("array left powered after enrollment");

        // authentication: one plain power-up
        start(1'b0, 1'b0);
        collect(16, 0);
        repeat (3) @(posedge clk);
        if (pwr_en !== 1'b0) fail("array left powered after authentication");

        // authentication that leaves the array on for use as memory
        start(1'b0, 1'b1);
        collect(16, 0);
        repeat (3) @(posedge clk);
        if (pwr_en !== 1'b1) fail("array switched off with keep_power high");

        if (macro.powerups != 5) fail($sformatf("%0d power-ups, expected 5", macro.powerups));
        failures += macro.errors;
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
