// Reset test of the trim search: outputs known while en is low and before the first clock edge

`timescale 1ns / 1ps

module sar_reset_test;

    localparam realtime Period = 10_000.0;

    logic clk;
    logic en;
    logic comp;
    logic [5:0] code;
    logic cal;
    logic zero;
    logic done;

    sar #(
        .W(4),
        .K(8)
    ) dut (
        .clk (clk),
        .en  (en),
        .comp(comp),
        .code(code),
        .cal (cal),
        .zero(zero),
        .done(done)
    );

    int unknown_bits = 0;

    // Each bit is tested on its own, so that every x or z is counted.
    task automatic count(input string point);
        logic [8:0] outputs;
        int found;
        outputs = {code, cal, zero, done};
        found = 0;
        foreach (outputs[bit_index]) if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) found++;
        if (found > 0) $display("%s: %0d unknown, code %b cal %b zero %b done %b", point, found, code, cal, zero, done);
        unknown_bits += found;
    endtask

    initial begin
        // power-up with en low and clk never driven
        en = 1'b0;
        comp = 1'b1;
        #1 count("power-up, en low, no clock");
        #(5 * Period) count("en low, no clock for five periods");

        // comp unknown while en is low
        comp = 1'bx;
        #1 count("en low, comp unknown");
        comp = 1'b1;

        // clk driven low, still no edge
        clk = 1'b0;
        #1 count("en low, clk low before its first edge");

        // en rises before the first clock edge
        #(Period / 4) en = 1'b1;
        #1 count("en high before the first clock edge");

        // en falls again and the clock runs while it is low
        #(Period / 4) en = 1'b0;
        #1 count("en low again before the first clock edge");
        repeat (4) begin
            #(Period / 2) clk = 1'b1;
            #1 count("en low, after a rising clock edge");
            #(Period / 2 - 1) clk = 1'b0;
        end

        $display("unknown_outputs = %0d", unknown_bits);
        $finish;
    end

endmodule
