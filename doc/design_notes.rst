Design notes
============

Each failure met while building the stage is kept here with its cause and the fix, so that the
same trap is not walked into twice.

Trim bench took eight minutes
-----------------------------

The first trim search at tt ran for 8 minutes with 100,000 time points. ngspice takes the print
step as its largest time step when that is shorter than a fiftieth of the run, and the deck asked
for ``tran 10n 640u``. The search decks now print every 1 us (the stage every 0.5 us), and the
clock edges still get their fine steps from the truncation-error control.

DC points took only the first parameter
---------------------------------------

The trim bench's DC points forced the six code bits with one ``alterparam c0=.. c1=..`` line, and
ngspice applied only the first assignment, so codes 0 and 32 gave the same offset. Each bit now has
its own ``alterparam`` line.

Logic co-simulation in an operating point
-----------------------------------------

An operating point run after the search transient, in the same ngspice session, restarted the
d_cosim instance with no ports ("mismatched XSPICE/co-simulator input counts: 3/0") and the DC
solution failed. The DC points now run in a second ngspice session whose analog part is the same
text in the same order, with the logic left out. ngspice draws the kit's mismatch in netlist order,
so both sessions hold the same sample. The bench checks this on every run: the offset held in the
reset phase at the end of the search must equal the DC point at the selected code within 0.05 mV,
or the bench fails.

Path of the compiled logic
--------------------------

ngspice lowers the case of a ``sim_args`` path, even inside quotes, and then hangs at 0% CPU when
Icarus finds no file. The compiled logic is therefore linked into the run folder under a plain
lower-case name. The sign-off tool replaces ``$ROOT`` only in decks and in the files that they
include, not in a listed cell, so ``circuits/sar.spice`` is included by the top level and is not a
listed cell.
