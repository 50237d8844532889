// pins of the macro and leakage benches, played one table entry a clock cycle through d_cosim
// a held entry (a ramp) repeats, stepping the address, until VDDA_OK is seen at a falling edge and its cycles
// after that are played, or until its limit
// every output moves on an edge of the bench's clock, never after a delay of the player's own, and the time
// precision is 1 ns: ngspice steps back by up to one step (0.1 ns) after it has run Icarus forward, and the
// shim reports a step back of more than one unit of precision as a time reversal, which voids the run
// d_cosim takes the ports in order, each with its top bit on the first node, and passes 32 bits a port
`timescale 1ns / 1ns

module player (
    input  logic        tick,
    input  logic        vdda_ok,
    output logic        done,
    output logic [31:0] pins
);

    `include "player_table.svh"

    logic clock_on = 1'b0, ended = 1'b0;
    logic [30:0] state = '0;
    assign pins = {tick & clock_on, state};
    assign done = ended;

    int entry = 0, count = 0, left = 0, cycle = 0;
    logic seen = 1'b0;
    logic [31:0] next;

    // pins move at the falling edge before the rising edge that sees them; the clock is the top bit
    always @(negedge tick) begin
        if (cycle > 0 && entry < ENTRIES) begin
            if (entry_limit(entry) > 0) begin
                count++;
                if (seen) left--;
                if ((seen && left == 0) || count == entry_limit(entry)) begin
                    entry++;
                    count = 0;
                    seen = 1'b0;
                end
            end else begin
                entry++;
            end
        end

        if (entry < ENTRIES) begin
            if (entry_limit(entry) > 0 && !seen && vdda_ok) begin
                seen = 1'b1;
                left = entry_after(entry);
            end
            next = entry_pins(entry);
            if (entry_limit(entry) > 0) next[28:25] = count[3:0];
            clock_on = next[31];
            state = next[30:0];
            $display("player: cycle %0d entry %0d address %0d", cycle, entry, next[28:25]);
            cycle++;
        end else begin
            // the clock stays low and CE falls half a cycle after the last rising edge
            clock_on = 1'b0;
            state[30] = 1'b0;
            ended = 1'b1;
        end
    end

endmodule
