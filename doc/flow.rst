Search logic in the stock flow
==============================

The search logic is the only digital block of the stage, about 145 cells. We take the same
SystemVerilog that runs in ngspice through the kit's stock OpenROAD-flow-scripts on ihp-sg13g2,
from synthesis to a routed and finished GDS, and then time the finished block at the slow and
fast corners with a 5% derate. ``python3 flow/run.py FOLDER`` runs it with every log, report and
result under FOLDER. ``make flow`` runs it into ``build/flow``, and signoff's flow bench runs it in
its own run folder and judges the three figures that it prints (route_violations, setup_slack_ns
and hold_slack_ns).

What the flow does
------------------

Yosys reads ``rtl/sar.sv`` through read_slang and maps it to 119 kit cells (2012 µm²). It
re-encodes the three states one-hot, so the block holds 22 flip-flops (sg13g2_dfrbpq_1): state 3,
count 4, trial 6, code 6, zero 1 and chs 1, all clocked by φ1 and reset by en, and chop_held,
which en's rise clocks and nothing resets. The floorplan is a 140 µm square die with the
core 20 µm inside it, where the platform's power ring on TopMetal1 and TopMetal2 fits around the
core. Placement adds a kit buffer at each data port and splits nets with a fanout above 8. The
clock tree is built on clk alone and has five sg13g2_buf_4, a root and four leaves. Hold repair
then puts one delay cell (sg13g2_dlygate4sd3_1) on comp and one on en, because their minimum input
delays leave out our own clock tree (see the constraints below). Fillers go in before detailed routing, which uses Metal2
to Metal5, and the flow extracts the routed block with its own rules and writes the GDS.

The script then runs OpenSTA twice on the finished database, once with the slow Liberty and once
with the fast, each with the flow's extraction and our own SDC. It fails unless ``check_setup``
is clean and every driver carries parasitics. The route figure is the count of violations left
after the last pass of detailed routing.

Flow settings
-------------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - SYNTH_HDL_FRONTEND
     - slang
     - the flow reads SystemVerilog through Yosys's built-in read_slang
   * - CORNERS
     - slow fast
     - the flow repairs one corner unless it is given both
   * - SLOW_LIB_FILES, FAST_LIB_FILES
     - sg13g2_stdcell slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C)
     - the kit's extremes, which are the stage's supply and temperature limits
   * - HOLD_SLACK_MARGIN
     - 0.05 ns
     - the flow's hold slack has come within 25 ps of an independent timer's on a small block
   * - DIE_AREA, CORE_AREA
     - 0 0 140 140, 20 20 120 120 (µm)
     - the power ring needs about 20 µm between core and die, and the grid a core of about 100 µm
   * - MAKE_TRACKS
     - 0.48 µm in x and 0.42 µm in y on Metal1 to Metal5
     - the platform's tracks miss the cells' grid
   * - FASTROUTE_TCL
     - layer adjustment 0.3 on Metal2 to Metal5
     - with the tracks above, this cut routing time to a third on another block here
   * - CTS_ARGS
     - the flow's own arguments, with a cluster size of 8, 100 µm between buffers,
       ``-clk_nets clk`` and ``-dont_use_dummy_load``
     - the Liberty's fanout limit of 8 holds on the clock too, at the leaves and at the root.
       Without ``-clk_nets`` the tree builder also takes the en net that reaches the chop
       register as a clock net, and the dummy loads that it adds to balance the leaves leave
       drivers with no parasitics
   * - FILL_CELLS, PRE_DETAIL_ROUTE_TCL
     - sg13g2_fill_1 and sg13g2_fill_2, placed by ``flow/filler.tcl``
     - no decaps, and fillers placed before detailed routing leave it clean
   * - NUM_CORES, OR_SEED
     - 2, 7
     - the result must not depend on the machine

Constraints
-----------

The SDC times everything against φ1 at the logic's clock pin. The stage's phases have 5 ns edges
and leave about 0.2 µs between φ2 falling and φ1 rising. Figures marked as a judgement are ours,
not the specification's.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
     - Reason
   * - clock phi1 on clk
     - 10 µs
     - φ1 at 100 kHz
   * - clock en on the clock pin of chop_held
     - 10 µs, high for the first 5 µs, asynchronous to phi1
     - times chop at the one register that en clocks (judgement). The clock sits on the pin, not
       on the en port, so that the flow still buffers en and repairs its hold as a reset net
   * - derate, early and late
     - 0.95, 1.05
     - 5% on every cell and net delay
   * - input transition, clk, en, chop and comp
     - 2.5 ns
     - the slowest edge in the kit's tables. The benches' 5 ns ramps are 3 ns from 20 to 80%, so
       φ1 and en must reach the logic through a buffer in the chip (judgement)
   * - output load
     - 20 fF
     - a kit sg13g2_buf_1 (2 fF) over about 100 µm of route (judgement)
   * - comp, max
     - 9.8 µs
     - the open-loop output can cross the read gate's threshold at any time in the wait. A
       crossing in the last 0.2 µs comes from an input within a hair of the decision level, where
       either decision is right (judgement)
   * - comp, min
     - 0
     - the earliest change is cal falling on the last decision edge, through the kit buffer and the
       read gate; our own tree and register delay are left out, which only adds hold margin
   * - en, max
     - 0.1 µs
     - the control logic is taken to move en within 0.1 µs of a φ1 edge, which bounds its path to
       the outputs to 0.1 µs (judgement)
   * - en, min
     - 0
     - as for comp
   * - chop, max and min, after en falls
     - 0.1 µs and 0
     - chop is a static pin that the chip's control logic moves only while en is low, up to
       0.1 µs after en falls (judgement)
   * - outputs, max
     - 9.8 µs
     - code, cal, zero, chs and done must settle within 0.2 µs of φ1 rising, the gap between
       phases, and long before φ1 falls 4.8 µs later (judgement)
   * - outputs, min
     - 0
     - no block holds an output across the edge, because in cal the network ignores the phases,
       and the fall of cal starts a sample phase of 4.8 µs

en is asynchronous to φ1 in the chip, and it resets the registers at once while low. A release of
en close to a φ1 edge is still safe, because the first edge after the release moves count[0]
alone, so the start of the search is at most one period late. Likewise comp is an analog
threshold crossing, and a register that samples it as it moves has the rest of the period, the
next trial's reset, to settle. OpenSTA can judge neither hazard.

The chop register is clocked by en, which is asynchronous to φ1, and it feeds chs_reg. That path
is left untimed by the asynchronous clock groups, because chs_reg reads chop_held only in Hold,
at least 58 periods of φ1 after en rose. The latency from the en port to the register's clock pin
(about 1 ns) is not in the clock, which the 5 µs margins on chop cover many times over.

Results
-------

The figures below come from ``signoff sim signoff/baytrim.toml flow`` on 2026-12-23 at commit
da01e5e, which printed route_violations = 0, setup_slack_ns = 97.189 and hold_slack_ns = 0.1499.
``python3 flow/run.py`` on the same files, run on its own the same day, gave the same figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - fast
     - Bench figure
   * - routing and DRC violations after detailed routing
     -
     -
     - 0
   * - worst setup slack (ns)
     - 97.19
     - 98.72
     - 97.19
   * - worst hold slack (ns)
     - 0.432
     - 0.150
     - 0.150
   * - power, the tool's default switching activity (µW)
     - 0.24
     - 0.25
     -

The worst setup path at both corners runs from en to the outputs. en arrives 0.1 µs after the
edge, the path takes about 2.8 ns at the slow corner, and the outputs are due at 0.2 µs. The worst
hold check at the fast corner is en's removal at code_reg[5], through the hold delay cell and the
input buffer. At the slow corner it is chs_reg's own feedback loop. The chop register has about
4.9 µs of setup slack and 5 µs of hold slack against its en clock at both corners.

The finished block holds 144 cells (2201 µm²) besides 2015 fillers, 23.3% of the 9435 µm² core:
the 119 cells of synthesis, 5 clock buffers, 3 input and 10 output buffers, 9 buffers that split
nets with a high fanout and 2 hold delay cells, less 4 buffers of synthesis that placement
removed. Detailed routing left no antenna violation either. The power estimate is about 0.2 µA
of supply current at either corner, 1% of the specification's 20 µA, but it uses the tool's
default activity rather than the search's own.

The signoff run took 88 s of wall time and 110 s of CPU time on two cores, a small part of the
30 minutes that CI aims at.

Limits of these figures
-----------------------

Both corners use the flow's one extraction, so neither corner has its wires at their extreme RC.
The flow's ``make drc`` with the platform's minimal KLayout deck, run on its own on the same run
folder, reports 15 items. Every one is a density rule that the deck states for the whole chip, the
global density of Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2, and the coverage of
Activ and Metal1 to Metal5 in any 800 µm window. No width, spacing or enclosure rule fails. The
layout is not compared with the netlist, because the flow's ``make lvs`` fails as installed.
