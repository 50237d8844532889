// behavioural model of mk_macro
`timescale 1ns / 1ps

module mk_macro_model #(
    parameter real VDD_MV = 1200.0,
    parameter real SETUP_NS = 5.0,
    parameter real HOLD_NS = 5.0,
    parameter real TCQ_MIN_NS = 1.2,
    parameter real TCQ_MAX_NS = 5.0
) (
    input  logic        clk,
    input  logic        ce,
    input  logic        we,
    input  logic [3:0]  a,
    input  logic [15:0] d,
    output logic [15:0] q,
    input  logic        pwr_en,
    output logic        vdda_ok,
    input  logic        preset,
    input  logic [1:0]  skew_mode,
    input  logic [3:0]  skew,
    input  logic        ref_en
);

    // cell flip points in mV, positive toward 1; set by the bench before the first power-up
    real offset [256];

    // clock cycles from PWR_EN to VDDA_OK, one entry a power-up; the bench sets them
    int ok_delay [8];
    int powerups = 0;

    int errors = 0;
    logic cells [256];

    // start point of the next power-up
    logic preset_done = 1'b0;
    real start_skew = 0.0;
    logic [1:0] start_mode = 2'b00;
    int low_cycles = 0;
    int preset_cycles = 0;
    int release_cycles = 0;
    int ramp_cycles = 0;
    logic powered = 1'b0;
    logic hold = 1'b1;
    logic [15:0] data_out = 'x;

    assign q = data_out;

    task automatic fail(input string what);
        errors++;
        $display("macro model: %0.1f ns: %s", $realtime, what);
    endtask

    // setup and hold of every input against the rising clock edge
    wire [31:0] pins = {ce, we, a, d, pwr_en, preset, skew_mode, skew, ref_en};
    realtime pins_moved = -1.0e9;
    realtime clock_rose = -1.0e9;

    always @(pins) begin
        pins_moved = $realtime;
        if ($realtime - clock_rose < HOLD_NS && $realtime > 0)
            fail($sformatf("inputs moved %0.2f ns after the clock edge", $realtime - clock_rose));
    end

    function automatic logic start_value(input real margin);
        return margin > 0.0;
    endfunction

    always @(posedge clk) begin
        clock_rose = $realtime;
        if ($realtime - pins_moved < SETUP_NS)
            fail($sformatf("inputs moved %0.2f ns before the clock edge", $realtime - pins_moved));

        // power-up phases
        if (!pwr_en) begin
            powered <= 1'b0;
            vdda_ok <= 1'b0;
            ramp_cycles = 0;
            if (preset) begin
                if (low_cycles < 2) fail("preset before two cycles of discharge");
                if (preset_cycles == 0) begin
                    start_mode = skew_mode;
                    start_skew = ref_en ? (skew + 1) * VDD_MV / 256.0 : 0.0;
                    if ((skew_mode != 2'b00) != ref_en) fail("REF_EN does not follow SKEW_MODE at preset");
                end else if (skew_mode != start_mode) fail("SKEW_MODE moved during preset");
                preset_cycles++;
                release_cycles = 0;
                hold = 1'b1;
            end else begin
                if (preset_cycles > 0) begin
                    if (preset_cycles < 3) fail("preset shorter than three cycles");
                    preset_done = 1'b1;
                    preset_cycles = 0;
                end
                if (preset_done) release_cycles++;
                low_cycles++;
            end
            if (ce) fail("access while PWR_EN is low");
        end else begin
            if (preset) fail("PRESET while PWR_EN is high");
            if (!powered) begin
                if (!preset_done) fail("power-up without a preset");
                if (release_cycles < 4) fail("power-up less than four cycles after the preset");
                if (skew_mode != start_mode) fail("SKEW_MODE moved before the ramp");
                powered <= 1'b1;
                for (int index = 0; index < 256; index++)
                    cells[index] = !preset_done ? cells[index] :
                                  start_mode == 2'b01 ? start_value(offset[index] - start_skew) :
                                  start_mode == 2'b10 ? start_value(offset[index] + start_skew) :
                                  start_value(offset[index]);
                preset_done = 1'b0;
                low_cycles = 0;
                ramp_cycles = 0;
                powerups++;
            end
            ramp_cycles++;
            if (ramp_cycles > ok_delay[(powerups - 1) % 8]) vdda_ok <= 1'b1;

            // accesses wait for VDDA_OK; the first one after it clears the hold state
            if (ce && vdda_ok) begin
                if (hold) begin
                    hold = 1'b0;
                    if (ref_en) fail("REF_EN high at the clearing access");
                end else if (we) begin
                    for (int column = 0; column < 16; column++) cells[16 * a + column] = d[column];
                end else begin
                    data_out <= #(TCQ_MIN_NS) 'x;
                    data_out <= #(TCQ_MAX_NS) read_row(a);
                end
            end
        end
    end

    function automatic logic [15:0] read_row(input logic [3:0] row);
        for (int column = 0; column < 16; column++) read_row[column] = cells[16 * row + column];
    endfunction

    initial begin
        vdda_ok = 1'b0;
        for (int index = 0; index < 8; index++) ok_delay[index] = 10;
        for (int index = 0; index < 256; index++) cells[index] = 1'b0;
    end

endmodule
