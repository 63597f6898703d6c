Search logic
============

The search logic (``rtl/sar.sv``) finds the 6-bit trim code that cancels the op-amp's offset each
time the stage is enabled. It is a successive-approximation search clocked by φ1 (100 kHz). When en
rises it raises cal, waits for the bias, then runs six trials from the MSB. Every trial sets its bit,
raises zero for one period so that the op-amp restarts in unity gain from its offset at the trial
code, lets it run open loop for eight periods, and then reads comp on a clock edge. The read gate is
a NAND of the op-amp output and cal, so comp is low when the output rose past the gate's threshold.
A higher code lowers the offset, so the bit is kept when the output rose. After the sixth decision
cal falls, done rises and the code is held until en falls. While en is low the logic is held in
reset. In ngspice the same RTL runs in d_cosim (``rtl/sar_cosim.sv``, ``circuits/sar.spice``).

Ports and registers
-------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - φ1, 10 us period
   * - en
     - in
     - enable, asynchronous reset while low
   * - comp
     - in
     - read gate output, low when the open-loop output rose past the threshold
   * - code[5:0]
     - out
     - trim code to the DAC, 32 while en is low
   * - cal
     - out
     - high from en rising until the last decision, also turns on the DAC's rounding current
   * - zero
     - out
     - high for one period at the start of each trial
   * - done
     - out
     - high from the last decision until en falls

.. list-table::
   :header-rows: 1

   * - Register
     - Contents
   * - state
     - Startup, Search or Hold
   * - count
     - periods in the present wait, up to W = 4 in Startup and K = 8 in Search
   * - trial
     - one-hot bit under trial, 100000 in the first trial
   * - code_reg
     - code under trial, then the held result
   * - zero_reg
     - zero before its gating by en

The outputs are gated by en, so code reads 32 and cal, zero and done read 0 while en is low,
whatever the registers hold.

Timing
------

Clock edges are counted from en rising, the first rising edge after it being edge 1. The start-up
count ends on edge W + 1 = 5, each trial takes 1 + K = 9 edges, and the sixth decision falls on edge
5 + 6 × 9 = 59. Done therefore rises on the 59th rising clock edge after en, which is 58 to 59
periods (580 to 590 us) after en, depending on where in the period en rises.

.. list-table::
   :header-rows: 1

   * - Rising edges after en
     - State
     - cal
     - zero
     - code
     - done
   * - none yet
     - Startup
     - 1
     - 0
     - 32
     - 0
   * - 1 to 4
     - Startup
     - 1
     - 0
     - 32
     - 0
   * - 5
     - Search, trial of bit 5 starts
     - 1
     - 1
     - 32
     - 0
   * - 6 + 9k to 13 + 9k, k = 0 to 5
     - Search, open loop of the trial of bit 5 − k
     - 1
     - 0
     - trial code
     - 0
   * - 14 + 9k, k = 0 to 4
     - Search, decision of bit 5 − k, trial of bit 4 − k starts
     - 1
     - 1
     - next trial code
     - 0
   * - 59
     - Hold, after the decision of bit 0
     - 0
     - 0
     - result
     - 1
   * - later, until en falls
     - Hold
     - 0
     - 0
     - result
     - 1

At a decision edge a comp of 0 keeps the trial bit. A comp of 1, x or z clears it, so an unknown
comp is never stored. The next lower bit is set at the same edge for the next trial.

Testbench
---------

The testbench (``tb/sar_bench.sv``) runs the RTL against a behavioural model of the op-amp, trim
DAC and read gate (``tb/trim_model.sv``) and counts every failed check. It prints
``failures = N`` at the end, and the first 40 misses as lines that start with ``miss at``.

The model works in volts at the op-amp input and output.

- The offset at code c is Vos_mid − (c − 32) × LSB, and while cal is high the rounding current
  adds LSB/2 + v*.
- While zero is high the op-amp is in unity gain and its output sits at vcm plus that input. When
  zero falls the output runs open loop as a single pole, A0 = 5000 (74 dB) and τ = 265 us (3 MHz
  unity-gain frequency), and is clamped to the rails.
- The read gate trips 0.25 V above vcm. The decision level v* is the input that brings the output
  exactly to that threshold eight periods after zero falls, 0.192 mV with these values. The
  rounding current is sized to cancel it, so a trial keeps its bit when Vos + LSB/2 > 0.
- The output is exact at any time, and comp is updated every 100 ns and at every change of the
  logic's outputs.
- For a slow ramp the gate output is x while the op-amp output is within 25 mV (10% of the swing)
  of the threshold.

With these, the search must end on the code nearest the cancelling code 32 + Vos_mid / LSB,
clamped to 0 to 63. Within a small span around a boundary between two codes, where comp at the
decision edge is x or moves within two model steps of it, either code is accepted. Each case is
given by its cancelling code, and en rises at 0.1, 0.35, 0.6 or 0.85 of a period after a falling
clock edge in turn, never on a clock edge.

These checks hold in every case:

.. list-table::
   :header-rows: 1

   * - Check
     - Sampled
   * - code, cal, zero and done are neither x nor z
     - at time 0, and 1 ps after every time step in which clk, en or an output moved
   * - cal 1, zero 0, done 0
     - 1 ps after en rises
   * - cal, zero and done 0
     - 1 ps after en falls, and at every falling clock edge while en is low
   * - zero high exactly after edges 5 + 9k (k = 0 to 5), cal high before edge 59, done high
       from edge 59 on
     - at every falling clock edge while en is high
   * - code among the expected codes when done is first seen, and unchanged until en falls
     - at every falling clock edge from edge 59 on

The cases, with the number of times en rises in each:

.. list-table::
   :header-rows: 1

   * - Cases
     - Searches
     - Expected code
   * - Whole range: cancelling codes from −2.75 to 65.75 in steps of 0.5, so 0.25 LSB from every
       boundary and past both ends, at LSB 0.30, 0.40 and 0.55 mV, each with a clean comp and
       with a slow ramp
     - 828
     - nearest
   * - Decision edges: 0.02 LSB either side of each of the 63 boundaries, at the three LSBs
     - 378
     - nearest
   * - Comp crossing at the sampling edge: on each boundary at the three LSBs, comp falls one step
       before the decision edge, at it, or one step after it, in turn
     - 189
     - either neighbour
   * - Slow ramp on each boundary at the three LSBs, comp x across the decision edge
     - 189
     - either neighbour
   * - comp x, then comp z, for a whole search
     - 2
     - any (outputs known and on time)
   * - comp driven to 0, x, z and 1 in turn during 12 periods of hold
     - 2
     - nearest, held
   * - Hold for 40 periods
     - 1
     - nearest, held
   * - en falls before the first edge, a quarter period after edges 1, 4, 5, 6, 13, 14, 27, 50
       and 58, and on edges 1, 2, 5, 6, 7, 14, 15, 28, 51 and 59, stays low for 1.5 periods, and
       a whole search follows
     - 40
     - any, then nearest
   * - en low for a tenth of a period after edge 20, and across the rising clock edge after
       edge 33, each followed by a whole search
     - 4
     - any, then nearest

Note that Icarus 13 returns 1 from ``$isunknown`` of a concatenation even when every bit is known,
so the testbench and the model test the XOR reduction of a vector instead.

Reset test
----------

The reset test (``tb/sar_reset_test.sv``) counts the output bits (code, cal, zero and done, nine in
all) that are x or z at each of these points and prints the total as ``unknown_outputs = N``.

.. list-table::
   :header-rows: 1

   * - Point
     - en
     - clk
     - comp
   * - 1 ns after power-up
     - 0
     - never driven
     - 1
   * - five periods later
     - 0
     - never driven
     - 1
   * - comp unknown
     - 0
     - never driven
     - x
   * - clk driven low
     - 0
     - 0, no edge yet
     - 1
   * - en rises before the first clock edge
     - 1
     - 0
     - 1
   * - en falls again
     - 0
     - 0
     - 1
   * - after each of four rising clock edges
     - 0
     - running
     - 1

Like any asynchronous reset in RTL, the registers are reset by en falling or by a clock edge while
en is low, not by the level of en. The test drives en to 0 at time 0 from an initial block, so
Icarus sees en fall from x and resets the registers. If en started at 0 with no such edge (the
initial value of a declaration, for example) and rose before the first clock edge, all nine outputs
would be x at that point. We saw this in a copy of the test with en declared as 0, which printed
``unknown_outputs = 9``. While en is low the outputs are known in either case, because they are
gated by en. The trim and stage benches start with en high and lower it at 1 us.

Planted fault
-------------

``tests/faults/sar_comp_polarity.patch`` makes the logic keep a bit when comp is high, as if the
read gate did not invert the output. Its ``[[fault]]`` entry in ``signoff/baytrim.toml`` expects
the ``logic_bench`` row to fail.

Running it
----------

``make logic`` builds both benches with ``iverilog -g2012`` and runs them in ``build/tb``, through
the same ``tb/run.sh`` that the ``rtl`` bench of ``signoff/baytrim.toml`` runs in its own folder.
The script fails when a build or a run fails, or when either figure line is missing or repeated.
While working, ``signoff sim signoff/baytrim.toml rtl --corner tt`` runs the bench alone.

Results
-------

The specification holds both figures at 0. From ``signoff sim signoff/baytrim.toml rtl --corner
tt``:

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Value
     - Status
   * - logic_bench
     - rtl.failures
     - at most 0
     - 0
     - met
   * - logic_reset
     - rtl.unknown_outputs
     - at most 0
     - 0
     - met

In ``signoff run signoff/baytrim.toml --only faults -j 2`` the planted fault was caught, with
``logic_bench`` at 1609 failures.
