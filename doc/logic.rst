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

The logic also keeps the op-amp's chopper state, chs. It samples the chop pin when en rises and
holds that value until the next enable. chs is low (state A) from en rising until done, so the
search always trims state A. After done, and only if chop was high when en rose, chs toggles at
every rising clock edge, so each change falls at the start of φ1, inside the unity-gain reset.
For example, with chop high done rises on edge 59 in state A, edge 60 switches to state B, edge 61
back to A, and so on. A change of chop while en is high does nothing until the next enable.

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
   * - chop
     - in
     - chopped mode, sampled when en rises (an x or z reads as low)
   * - chs
     - out
     - chopper state, low for state A, toggling at every clock edge after done in chopped mode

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
   * - chop_held
     - chop as it was when en last rose, clocked by en and never reset
   * - chs_reg
     - chs before its gating by en

The outputs are gated by en, so code reads 32 and cal, zero, done and chs read 0 while en is low,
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
     - chs
   * - none yet
     - Startup
     - 1
     - 0
     - 32
     - 0
     - 0
   * - 1 to 4
     - Startup
     - 1
     - 0
     - 32
     - 0
     - 0
   * - 5
     - Search, trial of bit 5 starts
     - 1
     - 1
     - 32
     - 0
     - 0
   * - 6 + 9k to 13 + 9k, k = 0 to 5
     - Search, open loop of the trial of bit 5 − k
     - 1
     - 0
     - trial code
     - 0
     - 0
   * - 14 + 9k, k = 0 to 4
     - Search, decision of bit 5 − k, trial of bit 4 − k starts
     - 1
     - 1
     - next trial code
     - 0
     - 0
   * - 59
     - Hold, after the decision of bit 0
     - 0
     - 0
     - result
     - 1
     - 0
   * - n > 59, until en falls
     - Hold
     - 0
     - 0
     - result
     - 1
     - (n − 59) mod 2 with chop high, else 0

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

The bench reads chop on en's rise itself, counting only a clean 1, and holds that reading against
chs whatever chop does later.

With these, the search must end on the code nearest the cancelling code 32 + Vos_mid / LSB,
clamped to 0 to 63. Within a small span around a boundary between two codes, where comp at the
decision edge is x or moves within two model steps of it, either code is accepted. Each case is
given by its cancelling code, and en rises at 0.1, 0.35, 0.6 or 0.85 of a period after a falling
clock edge in turn, never on a clock edge. In the searches of the first four cases below chop is
high for four enables in a row and low for the next four, so that both levels meet every phase of
en, and en falls three periods after done, with chs high when chop is.

These checks hold in every case:

.. list-table::
   :header-rows: 1

   * - Check
     - Sampled
   * - code, cal, zero, done and chs are neither x nor z
     - at time 0, and 1 ps after every time step in which clk, en or an output moved
   * - cal 1, zero 0, done 0, chs 0
     - 1 ps after en rises
   * - cal, zero, done and chs 0
     - 1 ps after en falls, and at every falling clock edge while en is low
   * - zero high exactly after edges 5 + 9k (k = 0 to 5), cal high before edge 59, done high
       from edge 59 on
     - at every falling clock edge while en is high
   * - code among the expected codes when done is first seen, and unchanged until en falls
     - at every falling clock edge from edge 59 on
   * - chs low before edge 60, then (n − 59) mod 2 after edge n if chop was a clean 1 when en
       rose, else low
     - at every falling clock edge while en is high
   * - chs moves only at a rising clock edge that found cal low and done high, with chop high
       when en rose, or to 0 as en falls
     - at every change of chs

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
   * - comp driven to 0, x, z and 1 in turn during 12 periods of hold with chop high, and during
       13 periods with chop low and a slow ramp
     - 2
     - nearest, held
   * - Hold for 41 and 40 periods with chop high, so en falls with chs high and low, and for 41
       periods with chop low
     - 3
     - nearest, held
   * - chop x, then chop z, when en rises, each held for 13 periods after done (chs must stay low)
     - 2
     - nearest, held
   * - chop changed while en is high, each followed by a search that takes the new level: rising
       and falling a twentieth of a period after en, rising after edge 3, falling after edge 30,
       rising after edge 59, falling after edge 63 and rising after edge 66, and moving every
       period from low and from high
     - 16
     - nearest, held
   * - en falls before the first edge, a quarter period after edges 1, 4, 5, 6, 13, 14, 27, 50
       and 58, and on edges 1, 2, 5, 6, 7, 14, 15, 28, 51 and 59, stays low for 1.5 periods, and
       a whole search follows, all with chop high
     - 40
     - any, then nearest
   * - en low for a tenth of a period after edge 20, and across the rising clock edge after
       edge 33, each followed by a whole search with chop high
     - 4
     - any, then nearest

Note that Icarus 13 returns 1 from ``$isunknown`` of a concatenation even when every bit is known,
so the testbench and the model test the XOR reduction of a vector instead.

Reset test
----------

The reset test (``tb/sar_reset_test.sv``) counts the output bits (code, cal, zero, done and chs,
ten in all) that are x or z at each of these points and prints the total as ``unknown_outputs = N``.
chop is left undriven until the fourth point.

.. list-table::
   :header-rows: 1

   * - Point
     - en
     - clk
     - comp
     - chop
   * - 1 ns after power-up
     - 0
     - never driven
     - 1
     - z
   * - five periods later
     - 0
     - never driven
     - 1
     - z
   * - comp unknown
     - 0
     - never driven
     - x
     - z
   * - chop high
     - 0
     - never driven
     - 1
     - 1
   * - clk driven low
     - 0
     - 0, no edge yet
     - 1
     - 1
   * - en rises before the first clock edge
     - 1
     - 0
     - 1
     - 1
   * - en falls again, chop unknown
     - 0
     - 0
     - 1
     - x
   * - en rises before the first clock edge
     - 1
     - 0
     - 1
     - x
   * - en falls again
     - 0
     - 0
     - 1
     - x
   * - after each of four rising clock edges
     - 0
     - running
     - 1
     - x

Like any asynchronous reset in RTL, the registers are reset by en falling or by a clock edge while
en is low, not by the level of en. The test drives en to 0 at time 0 from an initial block, so
Icarus sees en fall from x and resets the registers. If en started at 0 with no such edge (the
initial value of a declaration, for example) and rose before the first clock edge, all ten outputs
would be x at that point. A copy of the test with en declared as 0 and never driven to 0 printed
``unknown_outputs = 10``, every one of them at that point. While en is low the outputs are known in either case, because they are
gated by en. The trim and stage benches start with en high and lower it at 1 us.

In the stage
------------

The stage bench runs the same RTL in d_cosim. In ``signoff sim signoff/baytrim.toml stage --corner
tt --schematic --at chop=1`` on 2026-12-23 at commit 92ae9d6 (schematics of every block), the deck
of the nominal gain-4 run was run again with chs and the phases block's cha and chb saved. done
rose 585.1 µs after en. chs stayed low and cha high through all 59 periods from en to done, then
toggled on each of the five following φ1 rises, 2.7 ns after φ1 crossed half the supply, and cha
and chb followed as the complement and the copy of chs in every period.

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

The specification holds both figures at 0. From ``signoff sim signoff/baytrim.toml rtl`` on
2026-12-23 at commit c13c644, with 1653 searches run:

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

With the planted fault applied to a copy of the RTL, the same bench counted 1629 failures, the
first of them a search that ended on code 63 where code 0 was due.

The chopper checks were tried on copies of the RTL with one slip each, and the bench caught every
one:

.. list-table::
   :header-rows: 1

   * - Slip
     - failures
   * - chs toggles in Hold whatever chop was
     - 3419
   * - chs follows the live chop pin instead of the sampled one
     - 95
   * - chs toggles from en rising, through the search
     - 76135
   * - chs toggles already on the edge that raises done
     - 3486
   * - chs toggles on the falling clock edge
     - 2658
   * - chs reset by a clock edge while en is low instead of by en falling
     - 39032
   * - chop sampled at the first clock edge after en instead of on en's rise
     - 25
   * - chop read inverted
     - 4297
   * - chs not gated by en
     - 3
