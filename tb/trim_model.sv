// Op-amp, trim DAC and read gate as the search logic sees them, in volts and nanoseconds

`timescale 1ns / 1ps

module trim_model #(
    parameter real Gain = 5000.0,
    parameter real Tau = 265.0e3,
    parameter real OpenLoop = 80.0e3,
    parameter real Threshold = 0.25,
    parameter real Common = 0.3,
    parameter real Supply = 1.2,
    parameter real Step = 100.0
) (
    input  logic       en,
    input  logic       cal,
    input  logic       zero,
    input  logic [5:0] code,
    output logic       comp
);

    // Gain and Tau give 74 dB and a 3 MHz unity-gain frequency. Threshold is the read gate's
    // trip point above the reset level, and OpenLoop the K = 8 periods that a trial waits.

    // settings of the case
    real offset_mid = 0.0;
    real lsb = 0.4e-3;
    real band = 0.0;

    // decision level
    // The input that brings the open-loop output exactly to the threshold at the decision
    // edge, from the unity-gain start. The rounding current is sized to cancel it as well
    // as to add half an LSB, so that a trial decides on the offset alone.
    real decision;

    // input that brings the output to the threshold a given time after zero falls
    function automatic real crossing(input realtime after);
        return Threshold / (Gain - (Gain - 1.0) * $exp(-after / Tau));
    endfunction

    // segment of constant drive
    real drive;
    real start_swing;
    realtime start_time;
    logic closed;
    logic known;
    real swing;

    initial begin
        decision = crossing(OpenLoop);
        drive = 0.0;
        start_swing = 0.0;
        start_time = 0.0;
        closed = 1'b1;
        known = 1'b0;
        swing = 0.0;
    end

    task automatic set_offset(input real offset, input real step, input real unknown_band);
        offset_mid = offset;
        lsb = step;
        band = unknown_band;
    endtask

    // input span around the decision level in which comp may be unknown at the decision edge,
    // or move within two steps of it
    function automatic real ambiguity();
        return decision * band / Threshold + crossing(OpenLoop - 2.0 * Step) - decision;
    endfunction

    function automatic real present_swing();
        real value;
        if (closed) return start_swing;
        value = Gain * drive + (start_swing - Gain * drive) * $exp(-($realtime - start_time) / Tau);
        if (value > Supply - Common) value = Supply - Common;
        if (value < -Common) value = -Common;
        return value;
    endfunction

    // read gate: NAND of the output, read against its threshold, and cal
    function automatic logic gate();
        logic high;
        if (!known) high = 1'bx;
        else if (band > 0.0 && swing > Threshold - band && swing < Threshold + band) high = 1'bx;
        else high = swing > Threshold;
        return ~(high & cal);
    endfunction

    // new segment on every change of the logic's outputs
    always @(en, cal, zero, code) begin
        swing = present_swing();
        known = ^{en, cal, zero, code} !== 1'bx;
        drive = known ? offset_mid - (real'(code) - 32.0) * lsb + (cal ? lsb / 2.0 + decision : 0.0) : 0.0;
        closed = !known || !en || zero;
        if (!known || !en) swing = 0.0;
        else if (zero) swing = drive;
        start_swing = swing;
        start_time = $realtime;
        comp = gate();
    end

    // open-loop ramp
    always #Step begin
        swing = present_swing();
        comp = gate();
    end

endmodule
