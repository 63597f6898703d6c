// d_cosim wrapper of sar, one input and one output vector
//
// The Icarus shim maps the first pin of a d_cosim port list to the MSB of the
// vector, so the pin order in circuits/sar.spice is [clk en comp chop] and
// [code5 code4 code3 code2 code1 code0 cal zero done chs].

`timescale 1ns / 1ps

module sar_cosim (
    input  logic [3:0] inputs,
    output logic [9:0] outputs
);

    sar #(
        .W(4),
        .K(8)
    ) search (
        .clk (inputs[3]),
        .en  (inputs[2]),
        .comp(inputs[1]),
        .chop(inputs[0]),
        .code(outputs[9:4]),
        .cal (outputs[3]),
        .zero(outputs[2]),
        .done(outputs[1]),
        .chs (outputs[0])
    );

endmodule
