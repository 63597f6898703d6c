// d_cosim wrapper of sar, one input and one output vector
//
// The Icarus shim maps the first pin of a d_cosim port list to the MSB of the
// vector, so the pin order in circuits/sar.spice is [clk en comp] and
// [code5 code4 code3 code2 code1 code0 cal zero done].

`timescale 1ns / 1ps

module sar_cosim (
    input  logic [2:0] inputs,
    output logic [8:0] outputs
);

    sar #(
        .W(4),
        .K(8)
    ) search (
        .clk (inputs[2]),
        .en  (inputs[1]),
        .comp(inputs[0]),
        .code(outputs[8:3]),
        .cal (outputs[2]),
        .zero(outputs[1]),
        .done(outputs[0])
    );

endmodule
