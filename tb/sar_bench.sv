// Self-checking testbench of the trim search around its behavioural model

`timescale 1ns / 1ps

module sar_bench;

    // Clock edges counted from en rising. The start-up count ends on edge W + 1 = 5, which
    // raises zero for the first trial, each trial then takes 1 + K = 9 edges, and the sixth
    // decision raises done on edge 5 + 6 * 9 = 59.
    localparam int FirstZero = 5;
    localparam int TrialEdges = 9;
    localparam int DoneEdges = 59;

    localparam realtime Period = 10_000.0;
    localparam int Reported = 40;

    typedef enum {Clean, Ramp, Unknown, Floating} comp_mode_t;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic comp;
    logic comp_model;
    logic chop = 1'b0;
    logic [5:0] code;
    logic cal;
    logic zero;
    logic done;
    logic chs;

    // comp override
    logic overridden = 1'b0;
    logic comp_forced = 1'b1;
    assign comp = overridden ? comp_forced : comp_model;

    always #(Period / 2) clk = !clk;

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

    trim_model #(
        .OpenLoop(8 * Period)
    ) model (
        .en  (en),
        .cal (cal),
        .zero(zero),
        .code(code),
        .comp(comp_model)
    );

    // failure count
    int failures = 0;
    int shown = 0;
    string scenario = "power-up";

    task automatic fail(input string what);
        failures++;
        if (shown < Reported) $display("miss at %0.1f us, %s: %s", $realtime / 1000.0, scenario, what);
        else if (shown == Reported) $display("further misses are counted and not shown");
        shown++;
    endtask

    // expected code, -1 for any
    int expect_low = -1;
    int expect_high = -1;

    // unknown outputs
    // Icarus 13 returns 1 from $isunknown of a concatenation even when every bit is known, so
    // we test the XOR reduction of a vector instead.
    function automatic logic unknown(input logic [9:0] bits);
        return ^bits === 1'bx;
    endfunction

    task automatic check_known();
        if (unknown({code, cal, zero, done, chs}))
            fail($sformatf("unknown output, code %b cal %b zero %b done %b chs %b", code, cal, zero, done, chs));
    endtask

    // Sampled at power-up, then once at the end of every time step in which a clock edge, en
    // or any output moved.
    initial #0.001 check_known();

    always @(clk, en, code, cal, zero, done, chs) begin
        #0.001;
        check_known();
    end

    // schedule
    // chop_taken is the bench's own reading of chop at en's rise, where only a clean 1 counts.
    int edges = 0;
    logic held_valid = 1'b0;
    logic [5:0] held;
    logic chop_taken = 1'b0;

    always @(posedge en) begin
        edges = 0;
        held_valid = 1'b0;
        chop_taken = chop === 1'b1;
        #0.001;
        if (cal !== 1'b1 || zero !== 1'b0 || done !== 1'b0 || chs !== 1'b0)
            fail($sformatf("after en rose, cal %b zero %b done %b chs %b", cal, zero, done, chs));
    end

    always @(negedge en) begin
        #0.001;
        if (cal !== 1'b0 || zero !== 1'b0 || done !== 1'b0 || chs !== 1'b0)
            fail($sformatf("after en fell, cal %b zero %b done %b chs %b", cal, zero, done, chs));
    end

    always @(posedge clk) if (en === 1'b1) edges++;

    // chopper state moves
    // cal and done are read in the same time step as the clock edge, before any register
    // has taken it, so they are the values that the edge saw.
    realtime rose_at = -1.0;
    realtime fell_at = -1.0;
    logic cal_at_edge;
    logic done_at_edge;

    always @(posedge clk) begin
        rose_at = $realtime;
        cal_at_edge = cal;
        done_at_edge = done;
    end

    always @(negedge en) fell_at = $realtime;

    // Power-up is left to the check of known outputs.
    always @(chs) begin
        if ($realtime > 0.0) begin
            if ($realtime == fell_at) begin
                if (chs !== 1'b0) fail($sformatf("chs went to %b as en fell", chs));
            end else if ($realtime != rose_at || en !== 1'b1) begin
                fail($sformatf("chs went to %b away from a rising clock edge with en high", chs));
            end else if (cal_at_edge !== 1'b0 || done_at_edge !== 1'b1) begin
                fail($sformatf("edge %0d, chs went to %b with cal %b and done %b", edges, chs, cal_at_edge, done_at_edge));
            end else if (!chop_taken) begin
                fail($sformatf("edge %0d, chs went to %b with chop low when en rose", edges, chs));
            end
        end
    end

    // chop changes while en is high: after the given edges, and every period with wobble
    int flip_edges[2] = '{-1, -1};
    logic wobble = 1'b0;
    logic flip_early = 1'b0;

    always @(negedge clk) begin
        if (en === 1'b1) begin
            if (wobble) chop = ~chop;
            foreach (flip_edges[f]) if (flip_edges[f] == edges) chop = ~chop;
        end
    end

    // a twentieth of a period after en rises, before any clock edge
    always @(posedge en) if (flip_early) #(Period / 20) chop = ~chop;

    always @(negedge clk) begin
        if (en !== 1'b1) begin
            if (cal !== 1'b0 || zero !== 1'b0 || done !== 1'b0 || chs !== 1'b0)
                fail($sformatf("en low, cal %b zero %b done %b chs %b", cal, zero, done, chs));
        end else begin
            logic zero_due;
            logic done_due;
            logic chs_due;
            zero_due = edges >= FirstZero && edges < DoneEdges && (edges - FirstZero) % TrialEdges == 0;
            done_due = edges >= DoneEdges;
            chs_due = done_due && chop_taken && (edges - DoneEdges) % 2 == 1;
            if (zero !== zero_due)
                fail($sformatf("edge %0d, zero %b where %b is due", edges, zero, zero_due));
            if (cal !== !done_due)
                fail($sformatf("edge %0d, cal %b where %b is due", edges, cal, !done_due));
            if (done !== done_due)
                fail($sformatf("edge %0d, done %b where %b is due", edges, done, done_due));
            if (chs !== chs_due)
                fail($sformatf("edge %0d, chs %b where %b is due (chop %b at en's rise)", edges, chs, chs_due, chop_taken));
            if (done_due && !held_valid) begin
                held = code;
                held_valid = 1'b1;
                if (expect_low >= 0 && (code < expect_low || code > expect_high))
                    fail($sformatf("code %0d where %0d to %0d is due", code, expect_low, expect_high));
            end else if (done_due && code !== held) begin
                fail($sformatf("edge %0d, code %0d moved from the held %0d", edges, code, held));
            end
        end
    end

    // cases
    // centre is the cancelling code 32 + Vos_mid / LSB, which may lie outside the range
    task automatic expected(input real centre, input real window, output int low, output int high);
        real boundary;
        boundary = $floor(centre) + 0.5;
        if (boundary >= 0.5 && boundary <= 62.5 && (centre - boundary <= window && boundary - centre <= window)) begin
            low = int'(boundary - 0.5);
            high = low + 1;
        end else begin
            low = centre <= 0.0 ? 0 : centre >= 63.0 ? 63 : int'($floor(centre + 0.5));
            high = low;
        end
    endtask

    int started = 0;

    // One search from now: chop is set, en rises at once and falls after done has been held
    // for hold periods, a quarter period after a clock edge. With stir, comp moves during the hold.
    task automatic enable(input real centre, input real lsb, input comp_mode_t mode, input int hold, input bit stir,
                          input logic chop_level);
        chop = chop_level;
        model.set_offset((centre - 32.0) * lsb, lsb, mode == Ramp ? 0.1 * model.Threshold : 0.0);
        overridden = mode == Unknown || mode == Floating;
        comp_forced = mode == Unknown ? 1'bx : 1'bz;
        if (mode == Unknown || mode == Floating) begin
            expect_low = -1;
            expect_high = -1;
        end else begin
            expected(centre, model.ambiguity() / lsb, expect_low, expect_high);
        end
        en = 1'b1;
        started++;

        repeat (DoneEdges) @(posedge clk);
        for (int period = 0; period < hold; period++) begin
            if (stir) begin
                overridden = 1'b1;
                case (period % 4)
                    0: comp_forced = 1'b0;
                    1: comp_forced = 1'bx;
                    2: comp_forced = 1'bz;
                    default: comp_forced = 1'b1;
                endcase
            end
            @(posedge clk);
        end
        #(Period / 4) en = 1'b0;
        overridden = 1'b0;
    endtask

    // en rises at one of four phases of the period, never on a clock edge, and chop is high
    // for four searches in a row, then low for four, so that it meets every phase
    task automatic search(input real centre, input real lsb, input comp_mode_t mode);
        @(negedge clk);
        #(Period * (0.1 + 0.25 * (started % 4)));
        enable(centre, lsb, mode, 3, 1'b0, (started / 4) % 2 == 0);
    endtask

    // en falls after some clock edges, stays low, and a whole search follows
    task automatic interrupt(input int after, input bit on_edge, input realtime low_time, input real first, input real second, input real lsb);
        model.set_offset((first - 32.0) * lsb, lsb, 0.0);
        expect_low = -1;
        expect_high = -1;
        chop = 1'b1;
        @(negedge clk);
        #(Period / 8) en = 1'b1;
        started++;
        repeat (after) @(posedge clk);
        if (on_edge) en = 1'b0;
        else #(Period / 4) en = 1'b0;
        #(low_time);
        enable(second, lsb, Clean, 3, 1'b0, 1'b1);
    endtask

    // one search with chop changed while en is high, then one more to show the new level taken
    task automatic chop_change(input logic first, input int at_edge, input int again, input bit early, input bit every);
        flip_edges = '{at_edge, again};
        flip_early = early;
        wobble = every;
        @(negedge clk);
        #(Period / 4) enable(36.25, 0.40e-3, Clean, 13, 1'b0, first);
        flip_edges = '{-1, -1};
        flip_early = 1'b0;
        wobble = 1'b0;
        @(negedge clk);
        #(Period / 4) enable(27.75, 0.40e-3, Clean, 13, 1'b0, chop);
    endtask

    real steps[3] = '{0.30e-3, 0.40e-3, 0.55e-3};
    int drops[10] = '{0, 1, 4, 5, 6, 13, 14, 27, 50, 58};

    initial begin
        repeat (2) @(posedge clk);

        // whole trim range, 0.25 LSB from every boundary and past both ends
        foreach (steps[s]) begin
            scenario = $sformatf("range, LSB %0.2f mV", steps[s] * 1e3);
            for (real centre = -2.75; centre < 66.0; centre += 0.5) search(centre, steps[s], Clean);
            scenario = $sformatf("range with a slow ramp, LSB %0.2f mV", steps[s] * 1e3);
            for (real centre = -2.75; centre < 66.0; centre += 0.5) search(centre, steps[s], Ramp);
        end

        // either side of every decision edge
        foreach (steps[s]) begin
            scenario = $sformatf("decision edges, LSB %0.2f mV", steps[s] * 1e3);
            for (int boundary = 0; boundary < 63; boundary++) begin
                search(boundary + 0.48, steps[s], Clean);
                search(boundary + 0.52, steps[s], Clean);
            end
        end

        // On every decision edge comp crosses its threshold a step and a half before the
        // sampling edge, in the model's step that lands on it, or just after it.
        foreach (steps[s]) begin
            scenario = $sformatf("comp crossing at the sampling edge, LSB %0.2f mV", steps[s] * 1e3);
            for (int boundary = 0; boundary < 63; boundary++) begin
                real early;
                early = (1.5 - boundary % 3) * model.Step;
                search(boundary + 0.5 + (model.crossing(8 * Period - early) - model.decision) / steps[s], steps[s], Clean);
            end
        end

        // on every decision edge, comp unknown across the sampling edge
        foreach (steps[s]) begin
            scenario = $sformatf("slow ramp on the decision edge, LSB %0.2f mV", steps[s] * 1e3);
            for (int boundary = 0; boundary < 63; boundary++) search(boundary + 0.5, steps[s], Ramp);
        end

        // comp unknown or undriven for the whole search
        scenario = "comp unknown";
        search(40.25, 0.40e-3, Unknown);
        scenario = "comp undriven";
        search(20.25, 0.40e-3, Floating);

        // comp moves while the code is held
        scenario = "comp moves after done";
        @(negedge clk);
        #(Period / 4) enable(45.25, 0.40e-3, Clean, 12, 1'b1, 1'b1);
        @(negedge clk);
        #(Period / 4) enable(2.75, 0.40e-3, Ramp, 13, 1'b1, 1'b0);

        // long hold, en falling with chs high and then low
        scenario = "long hold";
        @(negedge clk);
        #(Period / 4) enable(33.25, 0.55e-3, Clean, 41, 1'b0, 1'b1);
        @(negedge clk);
        #(Period / 4) enable(30.75, 0.55e-3, Clean, 40, 1'b0, 1'b1);
        @(negedge clk);
        #(Period / 4) enable(33.25, 0.55e-3, Clean, 41, 1'b0, 1'b0);

        // chop unknown or undriven when en rises
        scenario = "chop unknown at enable";
        @(negedge clk);
        #(Period / 4) enable(12.25, 0.40e-3, Clean, 13, 1'b0, 1'bx);
        scenario = "chop undriven at enable";
        @(negedge clk);
        #(Period / 4) enable(50.75, 0.40e-3, Clean, 13, 1'b0, 1'bz);

        // chop changed while en is high
        scenario = "chop rose just after en";
        chop_change(1'b0, -1, -1, 1'b1, 1'b0);
        scenario = "chop fell just after en";
        chop_change(1'b1, -1, -1, 1'b1, 1'b0);
        scenario = "chop rose in start-up";
        chop_change(1'b0, 3, -1, 1'b0, 1'b0);
        scenario = "chop fell mid-search";
        chop_change(1'b1, 30, -1, 1'b0, 1'b0);
        scenario = "chop rose on the done edge";
        chop_change(1'b0, DoneEdges, -1, 1'b0, 1'b0);
        scenario = "chop fell after done and rose again";
        chop_change(1'b1, DoneEdges + 4, DoneEdges + 7, 1'b0, 1'b0);
        scenario = "chop moving every period from low";
        chop_change(1'b0, -1, -1, 1'b0, 1'b1);
        scenario = "chop moving every period from high";
        chop_change(1'b1, -1, -1, 1'b0, 1'b1);

        // en falls mid-search, between edges and on an edge
        foreach (drops[d]) begin
            scenario = $sformatf("en fell after %0d edges", drops[d]);
            interrupt(drops[d], 1'b0, 1.5 * Period, 10.25 + drops[d], 52.75 - drops[d], 0.40e-3);
            scenario = $sformatf("en fell on edge %0d", drops[d] + 1);
            interrupt(drops[d] + 1, 1'b1, 1.5 * Period, 52.75 - drops[d], 10.25 + drops[d], 0.30e-3);
        end
        scenario = "en low for a tenth of a period mid-search";
        interrupt(20, 1'b0, 0.1 * Period, 5.25, 60.25, 0.55e-3);
        scenario = "en low across one rising clock edge";
        interrupt(33, 1'b0, 0.9 * Period, 60.25, 5.25, 0.55e-3);

        $display("searches run: %0d", started);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
