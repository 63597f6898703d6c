// Reset test of the trim search: outputs known while en is low and before the first clock edge

`timescale 1ns / 1ps

module sar_reset_test;

    localparam realtime Period = 10_000.0;

    logic clk;
    logic en;
    logic comp;
    logic chop;
    logic [5:0] code;
    logic cal;
    logic zero;
    logic done;
    logic chs;

    sar #(
        .W(4),
        .K(8)
    ) dut (
        .clk (clk),
        .en  (en),
        .comp(comp),
        .chop(chop),
        .code(code),
        .cal (cal),
        .zero(zero),
        .done(done),
        .chs (chs)
    );

    int unknown_bits = 0;

    // Each bit is tested on its own, so that every x or z is counted.
    task automatic count(input string point);
        logic [9:0] outputs;
        int found;
        outputs = {code, cal, zero, done, chs};
        found = 0;
        foreach (outputs[bit_index]) if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) found++;
        if (found > 0) $display("%s: %0d unknown, code %b cal %b zero %b done %b chs %b", point, found, code, cal, zero, done, chs);
        unknown_bits += found;
    endtask

    initial begin
        // power-up with en low, clk never driven and chop unknown
        en = 1'b0;
        comp = 1'b1;
        #1 count("power-up, en low, no clock");
        #(5 * Period) count("en low, no clock for five periods");

        // comp unknown while en is low
        comp = 1'bx;
        #1 count("en low, comp unknown");
        comp = 1'b1;

        // chop high while en is low
        chop = 1'b1;
        #1 count("en low, chop high");

        // clk driven low, still no edge
        clk = 1'b0;
        #1 count("en low, clk low before its first edge");

        // en rises before the first clock edge, with chop high and then unknown
        #(Period / 4) en = 1'b1;
        #1 count("en high before the first clock edge, chop high");
        #(Period / 8) en = 1'b0;
        chop = 1'bx;
        #1 count("en low before the first clock edge, chop unknown");
        #(Period / 8) en = 1'b1;
        #1 count("en high before the first clock edge, chop unknown");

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
