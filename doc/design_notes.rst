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

First-stage load gain at a 0.3 V drain
--------------------------------------

With a plain NMOS mirror load and a plain NMOS second stage at L = 2 um the op-amp gave 64 dB at tt
and 62 dB at slow. The NMOS drains sit near 0.3 V, where the output conductance is high, and a
longer channel barely helped. A stacked cascode has no room under the input pair at 0.3 V common
mode, so the load and the second stage became self-cascode pairs with one gate line. The narrow
bottom device runs below saturation by design (its margin prints negative in the ac bench), and the
op-amp now has 76 to 84 dB over the corners.

Reset-loop phase margin
-----------------------

At Cc = 0.5 pF the unity-gain reset loop had 41 to 44 degrees, because the second stage's large
gate capacitance on trimb and the pole of Rz with it sit close to the crossover when the feedback
factor is 1. Cc was then chosen from the transient sweep (see the compensation notes) at 1.45 pF,
which gives 76 degrees or more in the reset loop at every corner.

Operating points that did not converge
--------------------------------------

While en is low, and while both phases are low at the start of a run, the op-amp's internal nodes,
the summing node and the capacitor top plates have no DC path. The operating point then failed at
the cold corners (a singular matrix at the node between Rz and Cc). Every simulation now has
``rshunt=1e12``, a 1 Tohm shunt on each node, which moves no figure here. The ac bench also needs
more operating-point iterations at the cold corners. The settle bench still found its operating
point at fast only through ngspice's transient fallback, with the bias off and both phases low, so
it now starts with en high and phi1 high: the op-amp is biased and closed by the reset switch, and
the operating point converges directly at every corner.

End-of-phase glitch in the settling figure
------------------------------------------

Once the next stage had its own clock buffer, the settling measurement read 4.79 us at three
corners. The final value was taken at the 50% crossing of phi2, where the network's switches
already start to turn off and kick the output by 1 to 3 mV. The measurement now reads the final
value 50 ns before phi2 falls through half its level, and the settling time is 0.9 to 1.9 us.

Slow start-up of the DAC gate line
----------------------------------

The vbpd line took 16 to 18 us to settle with 72 nA in its diode, close to the 20 us limit. Its
branch was doubled to 20 unit copies (143 nA), which gives 8.7 to 10.4 us at the corners.

Leakage through the CMOS reset switch
-------------------------------------

The first reset switch from inn to out was a CMOS gate. Its PMOS n-well junctions leaked about 30 pA
into the floating summing node at 125 C, and the output drifted 0.6 mV over the amplifying phase
(-0.165 mV input-referred at slow). The switch is closed only with both ends near vcm, so it is now
an NMOS device alone, and the drift at slow fell to -0.003 mV.

Early phi1 margin
-----------------

A chain of five inv_1 cells left only 45 ps between turning off the top-plate switches and the
bottom-plate switches at tt. Two kit delay cells and an inverter now give 0.43 to 1.19 ns over the
corners.

Trim range against LSB size
---------------------------

The DAC's range and its LSB both scale with 1/gm1, so every op-amp change moved them. With the
final op-amp (gm1 of 27 to 42 uS) the unit is W = 1.5 um, L = 10 um, the bias block's own vbpd unit.
The range is 11 mV or more at every corner, and the LSB at slow is 0.565 mV against the planned
0.53 mV. A smaller unit would drop below 15 um2, because L is already at the model's 10 um limit.

Gate leakage of the input pair at fast
--------------------------------------

Each 40 um2 input device leaks about 20 pA of gate current at the fast corner. During phi2 this
charges Cf, so the output drifts by about 0.1 mV/us, which calibration cannot see because it ties
inn to vcm. In the settle bench at fast the held output falls by about 0.4 mV between the first
peak and the end of the phase, which counts in the first peak as the compensation sweep measures
it. It gave the settling figure a slow tail at fast before the final value was read ahead of the
clock edge. It is not fixed yet. A smaller input area would cut it, at the cost of flicker noise
and offset spread.

Next-stage load switched ahead of the read point
------------------------------------------------

The stage bench drove its next-stage switch straight from phi2, with an ideal complementary phase,
and read the output and vcm exactly where phi2 falls through half its level. The NMOS half of that
switch starts to turn off while phi2 is still falling towards that level, so its channel charge can
reach the output before the read, and more of it at 0.7 V than at 0.3 V. The stage gain read 4.0042
at tt, above 4 although the finite loop gain can only lower it, and the injection share read -0.16
to -0.11 mV. The ac, settle and stage benches also each had their own next stage, of different
sizes. Now one file, ``benches/nextstage.spice``, is the next stage for all three: 1 pF behind a
CMOS switch with its own clock buffers, reset to vcm on phi1. The stage measurement reads every
end-of-phase value 50 ns before the edge, as the settling measurement does. The stage bench at tt
then gives a gain of 3.9977 and an injection share of +0.02 to +0.08 mV over its three samples
(``signoff sim`` of the stage bench at tt, schematic). The settle figures at tt and fast moved by
less than 0.2 ns. With the new load the stage bench's operating point at t = 0, with en low and
both phases low, failed for one mismatch sample at tt and one at slow_cold. phi1 now starts high,
as in the settle bench, so the operating point is taken with the op-amp's loop closed and the next
stage's capacitor tied to vcm, and every sample at tt and slow_cold converges.

Static gain error read where the shunt loads the summing node
-------------------------------------------------------------

The ac bench took A0 beta as the amplifying loop's gain at 1 Hz. The summing node has no DC path of
its own, and the 1 Tohm shunt that the sign-off options put on every node (rshunt) loads it below a
few tens of hertz, so at 1 Hz the loop gain was 58.5 dB instead of about 66 dB, and the reported
error 0.118% at tt instead of 0.046%. beta is now the loop gain over the open-loop gain at 1 kHz,
where the capacitors alone set it, and A0 is the open-loop gain at 1 Hz, whose input is held by a
1 F capacitor.
