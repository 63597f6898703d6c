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
which gives 76 degrees or more in the reset loop at every corner. With the smaller input pair of the gate-leakage
repair below, the sweep was run again and Cc is now 1.1 pF at Rz = 25 kohm (see the compensation
notes).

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
first op-amp (gm1 of 27 to 42 uS) the unit is W = 1.5 um, L = 10 um, the bias block's own vbpd
unit, and the LSB at slow was 0.565 mV against the planned 0.53 mV. The smaller pair (gm1 of 22
to 34 uS) raised the LSB by a quarter, so the vbpd diode now has 25 unit copies instead of 20 on
the same 143 nA branch, and Iu is 5.7 nA. The LSB is 0.36 mV at fast, 0.44 mV at tt and 0.56 mV
at slow, and the range 11.2 mV or more at every corner (trim bench, extracted DAC).

Gate leakage of the input pair at fast
--------------------------------------

Each 40 um2 input device leaked about 20 pA of gate current at the fast corner, and the on join
switch another pA or two from its gate at 1.32 V. During phi2 this charges Cf, so with no input
step the held output drifted by -0.31 mV at fast and -0.49 mV at ff, 1.08 V, 125 C, from 1.5 us
into the phase to its end. That is most of the 0.4 mV band, and the first peak that sets Cc was
read against a drifted final value. Calibration can't see it, because it ties inn to vcm.

The gate current scales with the pair's width (source overlap) and area (channel), and the
drift with 1/Cf. The pair is now 5u/1u (5 um2), the join switch and its dummy 0.15 um wide, and
Cu 400 fF, which also halves the kT/C noise at 9% more load on the op-amp. The settle bench now
reports the drift (``drift_mv``, row ``held_drift``): 0.002 to 0.025 mV at the four corners. The
smaller pair costs flicker noise (71.6 nV/rtHz at 100 kHz, against 120) and offset spread, see
below.

Offset spread of the smaller pair and load
------------------------------------------

With the 5 um2 pair and the W/L = 1 load the untrimmed offset spreads much more than the plan's
0.9 mV: its standard deviation over the ten fixed seeds at tt is 2.7 mV (one sample at
-7.9 mV), and 2.1 mV over the second draw (seed 7). The Pelgrom coefficients put most of it in
the load, whose self-cascode bottoms are 2 um2. The smallest trim range is 11.2 mV (fast), which
still covers about four standard deviations, and every sample of both draws trims to within
0.26 mV. A larger load would cut the spread at the cost of the mirror pole and of headroom at
ff, 125 C, and is left for the model's thousand-sample yield to decide.

The op-amp has since been redrawn with four 1.25u/1.5u pair units a side and two load units a side.
Over the same ten draws the spread is 1.92 to 2.10 mV at the four corners (sign-off run of
2026-12-22), and over a hundred draws at tt 2.31 mV (``make offsetspread``, model notes). The
-7.9 mV draw of the old op-amp was one sample near 4 sigma, and ten samples could not show that
the transistors spread more than the model.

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

Headroom of the load at ff, 125 C
---------------------------------

Low thresholds at 125 C put the pair's tail at only 0.57 V at ff, 1.08 V. The load's upper device
xm4 then had 3 mV of saturation margin: its vds equals its own vgs, which at W/L = 2 sat below
its vdsat in weak inversion, and trimb sat 23 mV under trima because the second stage was 2.85
times the load where 2.2 balances it. The top device is now W/L = 1 (2u/2u), the bottom
1u/2u, and the second stage 2.2 times the load with its top device 4 um long for gain. At that
crossing the least margin is then 64.5 mV (xm4) and the gain 68.4 dB, and at slow 69.9 dB (the
crossings document, extracted op-amp). The W/L = 1 top alone cost 3 to 5 dB of gain in the
sweeps that chose it, which the longer second stage won back.

Cascodes in the reference diodes' loops
---------------------------------------

The vbp and vbpd references were diodes through a cascode at vbpc, the wide-swing form. In that
loop the mirror device and its cascode share the diode's own vsg, and in weak inversion at
125 C their two vdsat and the 50 mV margins add up to more than it: xpdc had -102 mV at slow,
and xprc -19 mV at ff, 125 C. Both references are now plain diodes. The cascoded DAC units keep
their margin under vbpc (94 mV or more at the four corners and the crossings).

Self-cascode copies at 125 C
----------------------------

The bias block's NMOS self-cascodes put the top device's drain at its own gate in the input
branch (vbn) and at 0.5 to 0.85 V in the outputs. At W/L = 4 and L = 1 um the input branch's top
fell out of saturation when hot, and the output bottoms' drains sat 14 to 40 mV from the input's.
The devices are now 1u/10u over 0.5u/10u, and the drains sit within 6.2 mV at the four corners
(ac bench, ``copy_error_mv``).

Read gate current near its threshold
------------------------------------

The kit's nand2_1 conducts from supply to ground while the open-loop output dwells near its
threshold, 1 to 29 uA over the corners in a DC sweep, and the stage bench saw whole-period means
of 21 to 25 uA during the search at tt. Its out input is now a 0.45u/3u PMOS over a 0.15u/10u
NMOS, which keeps the threshold within 20 mV of the kit gate's and limits the current to 0.2 to
1 uA. The stage bench's supply figure is now the largest whole-period mean from enable on.

Operating point with the bias off
---------------------------------

The trim search started with en low and both phases low, where the op-amp's internal nodes have
no DC path but the 1 Tohm shunts, and one sample of a second seed draw failed its operating
point. The stage, trim and start-up benches now start with en high (and phi1 high), so the
operating point has the bias on and the op-amp closed. en then falls at 1 us, which resets the
logic and turns the bias off within nanoseconds, before the enable that the figures count from.
The logic's registers are unknown at t = 0 in such a run, so the output bridge drives an unknown
low rather than at the bridge's default mid level.

Device probes in an extracted netlist
-------------------------------------

The ac and start-up benches probed devices by their schematic names (``@n.xamp1.xm1...``), which
the extracted netlist of a drawn block does not have, so every run on the extracted op-amp
stopped. The start-up bench now measures each block's supply current, and the ac bench is a
command that finds the devices that must be saturated by their nets, in whatever netlist the
sign-off gives it, every unit of a drawn array included.

Extracted arrays and the run time
---------------------------------

Magic's netlist of the DAC has 197 transistors (every unit, finger and dummy) where the schematic
has 40, which would have doubled the cost of every stage and trim run. ``make extracted``
therefore merges parallel units with the same nets and size into one device with m set to their
count (the kit scales the mismatch by the square root of m) and drops the dummies, and keeps
every capacitor. The sign-off checks that this netlist matches the schematic and holds Magic's
capacitance.

The trim search itself took over four minutes of CPU, most of it at the clock edges, where the
network's clock buffers and delay cells switch (they are now the phases block). With cal high every network switch follows cal
and zero alone, so the search now holds the network's phases in the reset state and clocks the
logic from its own phi1, which cuts a run to under a minute with the same selected code. The
stage bench still runs the calibration with both phases running.

Bent nulling resistor
---------------------

The drawn Rz is an rppd folded into four legs, and LVS compares its length, which the kit gives
as one leg's. The schematic line now has b=3 and the leg length that gives rz/260 squares with the
kit's 1.2676 um for each bend.

Monotonic tuning on the extracted op-amp
----------------------------------------

The settle bench compared the tuned amplifier with the same amplifier at another Cc through
``alterparam``, which an extracted op-amp has no parameter for. The bench is now a command that
runs the deck twice, the second time on a copy of the netlist whose Miller capacitor is drawn
for the monotonic Cc.


Settling from the crossover alone
---------------------------------

A first estimate of the 1% settling time took the amplifying loop as one pole at its crossover
(0.72 MHz at tt), which gives 1.0 us against the transistors' 0.79 us. The closed loop has two
poles and the loop's zero, and its step rises faster than one pole at the crossover would. A step
response computed from the measured T/(1 + T) itself gave 0.81 us, and a transient with a 4 mV
step (no slewing) gave 0.81 us too. The model therefore fits the loop with two poles and a zero up
to five times its crossover, and computes the closed loop's step from them.

Loop poles in the wrong order
-----------------------------

The first model run at tt printed a first pole of 4.2 MHz and a second of 720 Hz, and the decision
level came out at 0.06 mV instead of about 0.2 mV, because the fit returned the two time constants'
reciprocals in the wrong order and the decision level used the high one. The fit now sorts them so
that p1 is the lower pole, and the settling figure, which does not depend on the order, stayed the
same.

Miller capacitor found by its nets
----------------------------------

The model bench found Cc as the op-amp's cap_cmim from zc to out. With the nulling resistor left
out (the planted fault) Cc runs from trimb to out, and the bench stopped with no Miller capacitor.
It now takes the op-amp's one cap_cmim on out. The settle bench's monotonic tuning still resizes
only a capacitor from zc to out, which is right for the design as drawn.

Input pair headroom at sf, 1.08 V, 125 C
----------------------------------------

The crossings had no skewed process, and at sf (slow NMOS, fast PMOS), 1.08 V, 125 C with slow
passives the input pair had only 43 to 46 mV of saturation margin on the extracted op-amp, under
the 50 mV rule, although the schematic gave 52 mV. The fast PMOS pair has the least vsg there and
the slow NMOS load the most vgs, so the pair's drains sit close to the tail. The schematic's pair
was one 5 um device where the layout has four 1.25 um units, and the narrow units' threshold is
what the extracted op-amp showed. The schematic now has the drawn units (45 mV at that crossing,
ac bench on the schematic), and the pair is 1.5 um long instead of 1 um, which raises its vsg and
with it the tail: 59 mV there, with the load's own margin at ff, 1.08 V, 125 C unchanged at 64 mV
and 0.7 dB more gain. A wider load bottom (2u/2u) gave the pair 102 mV but cost 3.5 dB of gain
(65.9 dB at ff, 1.08 V, 125 C) and took the load's top device to 40 mV, so it was not kept. The
longer pair has 12% less gm1, which the settling times show (1.83 us at slow against 1.61 us).

Gain-8 tail current and the load
--------------------------------

Gain 8 halves the feedback factor, so it switches in three more tail copies (1.65 uA) to keep the
settling inside 4 us. With the tail alone the load carried 1.5 times its current at the same size,
its gate voltage rose, and at sf, 1.08 V, 125 C the pair's xm1 kept only 14 mV of margin in
gain 8, while the second stage, at its gain-4 current, pulled trimb below trima and left the load's
xm4 27 mV at ff, 1.08 V, 125 C (ac bench, schematic). Switching in 1.5 times the second stage's
current as well balanced trimb but left both pair devices at 7 to 17 mV and the gain at 61 dB.
The fix is one more load unit on each side, switched in on its drain by g8 with the tail, so the
load runs at its gain-4 current density in both gains: the pair then has more room in gain 8 than
in gain 4 (82 mV at that crossing), xm4 keeps 67 mV, and trimb stays at trima, so the second stage
needs no change and the gain-8 systematic offset stays at the gain-4 one. The switches carry only
the extra units' current, never the pair's or the load's own.

Phase margin past -180 degrees
------------------------------

The loop figures took the phase at the crossover from the complex loop gain alone, which wraps at
+-180 degrees. With the Miller capacitor a decade small (the planted fault) the reset loop's phase
in gain 8 at fast passes -180 degrees before the crossover, and the bench printed a margin of
345 degrees, which met the row. The phase is now unwrapped from the lowest frequency, where the
loop gain of a negative-feedback loop lies within a right angle of the positive real axis, so such
a loop gets a negative margin, and a loop that starts near 180 degrees fails the measurement.

Operating point of the extracted blocks in gain 8
-------------------------------------------------

With the extracted op-amp and network in gain 8 at fast the ac bench's operating point failed in
every gmin and source stepping ("trouble with node iref1") after ten minutes of CPU, although
either block alone converged. The deck now gives .nodeset hints on each copy's bias lines and load
nodes (iref near 0.29 V, vbp at vdd - 0.38 V and the others alike, which is where they sit at
every corner), and the operating point converges in under 20 s with the same figures elsewhere.

Held drift in gain 8
--------------------

The settle bench reads the drift from 1.5 us into the amplifying phase with the input at the reset
level, where the output still makes a small step of nine times the op-amp's offset in gain 8. Gain 8
settles more slowly, so its figure holds the tail of that step as well as the leakage, and it grows
with Cc (0.080 mV at slow with 1.1 pF in the compensation sweep on the schematic, 0.110 mV with
1.2 pF). The figure is kept as it is, as an upper bound of the leakage drift, and it limits Cc from
above in gain 8.

Reset-loop margin of the extracted op-amp
-----------------------------------------

The extracted op-amp's reset loop has 6 to 7 degrees less margin than its schematic at slow
(65.7 against 72.2 degrees in gain 4), from the wiring capacitance on trimb and zc. The least reset
margin is 61.3 degrees, in gain 8 at slow (ac bench on the extracted op-amp, DAC and network).

Stage run time with the drawn network
-------------------------------------

With the extracted network beside the extracted op-amp and DAC, one stage run took about 450 s of
CPU with eight runs at once, and the fourteen stage runs of the two gains set the CI time. The
time steps at the clock edges dominate it. The figures are read at the ends of phases, where the
transient's charge tolerance does not enter, so the stage deck now sets chgtol to 0.1 pC instead
of 10 fC and amplifies for 600 us instead of 650 us. At tt the stage offset moved by 1 uV and the
gain by 1e-5 against the default tolerance, and the run takes half the time.

Far pole in the model's loop fit
--------------------------------

At slow_cold in gain 4 the model's 1% settling time was 75% off the transistors'. The fit of the
loop gain up to five times its crossover had placed a second pole at 2e9 MHz and a zero at 115 MHz,
a pair that nearly cancels in the band, and the zero's feedthrough gave the modelled step a false
jump at its start. The model now leaves out the second pole and the zero when the pole lies more
than twenty times above the fit's top frequency, since the fit can't place them there, and the
figure at slow_cold came to 1.5% in a CI trial run. In the CI run of the results table the fit put
the pair inside its band, at 1.67 and 1.6 MHz, so both were kept, and the figure is 4.5%.

Network fault and the extracted netlist
---------------------------------------

The planted network fault moves one Cs unit into the Cfb group in a copy of the layout script. With
only the layout patched, the extraction check refuses the netlist before any bench runs, because
the drawn network no longer matches its schematic, and the fault would be caught by LVS alone and
never by the bench that measures the ratio. The patch therefore makes the same slip in the
schematic, as a designer who moved the unit in both would. Cs is then 15 units and Cf 5, and the
ratio bench reads a charge gain near 3 against 3.96 to 4.04.

Junction area of the shorted dummies
------------------------------------

In gain 8 at fs, 1.08 V, 125 C the held drift of the extracted stage was 0.120 mV against the
0.1 mV rule, where the schematic gave 0.066 mV (settle bench through ``make crossings``). Some
0.04 mV of the figure is the tail of the small step that the reset level makes in gain 8, which
settles more slowly there, and the rest is leakage into inn, which ran at 0.023 mV/us on the
extracted network against 0.009 mV/us on the schematic. Magic lumps some of a net's diffusion on
the source of a device whose source and drain are on that net, and gives the join dummy on inn
2.3 um2 and 30 um of perimeter on its source, where the drawn diffusion on inn is about 0.6 um2
in all. The netlist reduction then added the source's and the drain's share into one sum per net
and gave the whole sum to both terminals, which doubled it. The reduction now splits the sum
between the two terminals, so the net keeps the extracted total, and the drift at that crossing is
0.098 mV. The lumped area is left as Magic gives it, which errs on the side of more leakage.
The reduction drops a dummy whose four terminals share one net, and any area lumped on it with it
(the op-amp's pair dummies on the tail, which is driven).

What Magic gives a shorted dummy
--------------------------------

The note above took the 2.3 um2 on the join dummy for lumped diffusion. It is not diffusion. For a
device whose source and drain are on one net, Magic's netlister fills the terminal it has no
diffusion for with the whole net's Metal1 area and perimeter (2.31 um2 and 29.7 um on inn, 0.94 um2
on top). Small flattened test layouts showed the same for a separate dummy and for one that shares
its diffusion with the join switch, so no drawing of a shorted dummy extracts as drawn. Leading inn
and top off Metal1 at the switch contacts cut the figures to 0.97 and 0.55 um2. The netlist
reduction now sets the area and perimeter of a device whose source and drain share a net to zero,
and the kit's MOS subcircuit computes the drawn PCell's diffusion from its width. A netlist with
the drawn areas typed in gave 0.076 mV of held drift at fs, 1.08 V, 125 C in gain 8, against
0.083 mV with Magic's figures after the rerouting and 0.094 mV before it (settle bench on the
extracted network and the schematic op-amp, 2026-12-23).

Narrow switches keep their junctions
------------------------------------

The tie, reset and park switches on inn and on Cs's top plate were to be narrowed from 0.3 um
toward 0.15 um to cut their leakage. Below 0.3 um the kit's PCell keeps its 0.3 um contact squares,
so a 0.15 um device has 0.1005 um2 of diffusion a side against 0.102 at 0.3 um, with more
perimeter, and its leakage at fs, 1.08 V, 125 C falls by only 0.04 pA (DC deck). The on-resistance
rises from 5.2 to 5.7 kohm at tt and from 13.3 to 14.9 kohm at slow_cold. The inn tie and the NMOS
half of the inp tie went to 0.15 um. The park and reset switches stay at 0.3 um, because their
half-width charge dummies can't be narrower than 0.15 um. Most of the held drift at that crossing
is the tail of the reset level's small step in gain 8, not leakage: in the second half of the
window the output moves by 0.008 mV before the change and 0.001 mV after it.

Model's settling in gain 4 and the bias line's doublet
------------------------------------------------------

Once the network grew to Cs = 3.2 pF and Cf = 0.8 pF, the model's 1% settling time in gain 4 lay
4.5 to 11.9% above the transistors' and its 0.1% figure 7 to 23% above (CI run of 2026-12-22),
while gain 8 agreed within 1.5%. The two-pole fit matched the measured loop gain within a few
tenths of a dB near the crossover, but the step of the measured loop itself, integrated from its
real part, settled faster than the fit's: -0.63% of error at 1 us against -0.82% (tt, gain 4). The
difference sat between 100 kHz and 2 MHz, a lag of 0.6 degrees and a 1.4% dip in magnitude around
0.5 MHz. Decoupling the vbp lines of the ac deck with 10 nF made it disappear, so it is a doublet of
the bias line: the output swing reaches vbp through the gate-drain capacitance of the nine M7
copies, and vbp answers with the bias block's conductance over the gate capacitance of every copy
on it. A fit with a pole-zero pair reproduced the integrated step. The model's loop now carries
the doublet, found from the dip in phase of the measured loop over the two-pole fit and then fitted
with the rest, and kept only where both its frequencies lie in the fitted band. On the schematic
op-amp with the chopper switches (model bench, 2026-12-23) the 1% agreement in gain 4 became 2.2,
0.6 and 0.3% at tt, slow and slow_cold, and the 0.1% agreement 5.4, 4.6 and 1.4%. The doublet lies
at 1.00 and 1.07 MHz at tt. The last CI run gives the figures on the extracted blocks.

Clock of the chop register
--------------------------

The chop pin is sampled by a register that en clocks. A clock on the en port left en unbuffered
with 32 loads, gave -0.218 ns of hold slack at slow and -0.136 ns at fast, and made the clock tree
builder build an en tree. The clock now sits on the register's own clock pin, the tree is built on
clk alone, and phi1 and en are asynchronous groups, because chs_reg reads the register at least 58
periods after en rises. The tree builder also added dummy loads whose outputs carry no parasitics,
which the flow script's annotation check refused, so they are turned off.

Break-before-make chopper drive
-------------------------------

A drive with a NOR pair, so that both switch phases are low for a moment, left ga, gb, gl and g6
floating for 80 to 240 ps and kicked the output by -6 to -8 mV when the state changed, against +2
and -3 mV for the plain pair of gates, whose overlap is 78 ps at tt. Both returned within 0.05 mV of
the reset level equally fast (167 ns at tt, 213 ns at slow) and ended phi1 at the same level within
10 uV, so the plain pair stays.

Solver tolerance in the chopped stage figures
---------------------------------------------

The stage bench's first state-A sample after done read 0.3723 mV with chop high and 0.3615 mV with
chop low, although the two circuits are the same until chs first toggles. A rerun of the chopped
deck at reltol 1e-5 gave 0.3588 mV for state A, -0.2606 mV for state B and 0.0491 mV for their mean,
against 0.0622 mV at the sign-off's 1e-4. The chopped stage offset is therefore good to about
13 uV, and the op-amp's two-state mean is held from the trim bench's DC points instead.

Load margin at ff, 1.08 V, 125 C after the second stage's balance
-------------------------------------------------------------------

Balancing the second stage at out = vcm left the mirror's output side, whose drain is M6's gate,
5.6 mV under the diode side with the output held at 0.7 V, so the load's top device there had
48.9 mV of saturation margin at ff, 1.08 V, 125 C in gain 4, in both chopper states (``make
crossings``, extracted op-amp), against 50. The ac bench probed only M4, the output side in state A;
it now probes both halves, since M3 is the output side in state B. The top device's gate drive is
the knob, and the pair's margin at sf, 1.08 V, 125 C pays for it through the higher gate line
(``signoff sim benches/crossings.toml ac trim --schematic``, 2026-12-23):

=================  ==========================  ==========================
load top W/L       load at ff, 1.08 V, 125 C   pair at sf, 1.08 V, 125 C
=================  ==========================  ==========================
0.5 (1u/2u)        48.9 mV                     58.7 mV
0.45 (0.9u/2u)     54.2 mV                     54.0 mV
0.4 (0.8u/2u)      56.1 mV                     48.2 mV
=================  ==========================  ==========================

The load's top became 0.9u/2u. The second stage's top followed it to keep its balance: at 2.16u
the balance went from -0.21 to -0.62 mV at the sign-off corners to -1.58 to -0.55 mV, and 2.07u
centres it at -0.72 to +0.57 mV (trim bench, schematic, nominal sample). Its gate area on g6 fell
from 53 to 46 um2.

CI run time and trtol of the logic
----------------------------------

The CI run after the chopper landed took 2698 s, against 613 s before it. The chopper adds seven
stage runs, eight settle runs, twelve ac runs and four model runs. The machine's own speed moves the
figure too: at tt the stage deck from before the chopper took 163 s alone and the chopped one 285 s
alone, an hour apart, yet side by side the two took 335 s each (``ngspice`` ``rusage``: 102 thousand
iterations in both, 88% of the time in the PSP model's evaluation). ngspice cuts trtol from 7 to 1 in any deck with XSPICE devices. At 3 the
stage deck takes 82 thousand iterations rather than 102, and at tt with chop high the gain moved by
2e-4 and every offset by under 1 uV; at 7 it takes 59 thousand, and the gain moved by 0.26%. The
stage deck and the trim bench's search deck now set 3.

Planted chopper fault: an error is no catch
-------------------------------------------

The planted fault that leaves the state-B output tap on node b was first set to fail the settling
row in state B. In the CI run of 2026-12-23 the settle bench on the patched copy stopped with an
error in all eight runs (no amplifying phase with the input at the reset level, since the reset
no longer brings the output near the input), and signoff counts an error as no catch. The stage
bench with chop high measures the fault: at tt its state-B samples come from an op-amp with only
the second stage's gain, and the stage's gain reads 2.378 in gain 4 and 3.639 in gain 8
(``signoff sim`` of the stage bench on the patched copy). The fault now names ``stage_gain_chop``.
The ac bench's operating point did not converge on the patched op-amp within 6 minutes.

Two-state mean of the chopped op-amp: three attempts
----------------------------------------------------

The project's target for the op-amp's two-state mean is +-50 uV at every corner over the ten
samples. Chopping leaves the second stage's balance (M6's gate less the load diode's) over the
first stage's gain, so both the balance's systematic part and its random part count. Three
attempts were run on the op-amp during its design (trim and ac benches, 2026-12-23):

1. The first cut kept M6 balanced at 0.7 V out. The nominal sample's two-state mean was -207 uV at
   slow_cold and +422 uV at ff, 1.08 V, 125 C, the systematic term of review row 31.
2. M6 as a replica of the load (its top at the load's 2 um length), so that its gate tracks the
   diode's at vcm, cost the second stage's gain: 65.83 dB of DC gain at sf, 1.08 V, 125 C in gain
   8, against 66.
3. A load of twice the width and length, for less mismatch in the diodes, left 48 degrees of reset
   margin and 35 mV of saturation margin on the load's output side.

The op-amp keeps M6's bottom as the load's 2 um unit a little narrower under a 4 um top that
centres the balance at vcm. The systematic part is then small (the nominal sample's two-state
mean lies within -8 to +21 uV at the four corners, its balance within -0.37 to +1.45 mV), and
the random part stays: 29 to 36 uV of standard deviation over the ten samples at a corner, 9 of
40 outside +-50 uV (CI run of 2026-12-23, after the load and M6 were widened for the gain at
0.3 V out; 44 to 61 uV and 12 of 40 before). The balance spreads by 1.8 to 2.0 mV over a
first-stage gain of 34 to 37 dB. Holding every sample within +-50 uV would take the standard
deviation under about 20 uV, which needs about three times today's gate area of the second stage
and the diodes again; attempt 3 shows what a larger load costs the reset loop and the headroom.
The row stays in the pending list with its best figure.

The flow's synthesis hung in two CI runs
----------------------------------------

In both CI runs of 2026-12-23 on a fresh clone the stock flow's Yosys stopped in the ABC pass of
its generic synthesis (step 4.6 of the synthesis log): ABC had written its output netlist and sat
waiting on its input, and Yosys sat waiting on ABC's output, both at no CPU, for 18 and 23 minutes
until the ABC process was ended with kill, so the flow's three rows gave no value and the sign-off failed.
Both times all eight cores were busy with the stage runs. Run alone, the same synthesis of the
logic finishes in 4 to 5 s, with an empty environment, with TMPDIR on a folder as deep as the run
folder's and with the flow's own settings (``make -f $FLOW_HOME/Makefile ... synth``, five runs).
The earlier CI run of the day, and every earlier one, routed the logic. The public record of the
tools describes the same hang between Yosys and its ABC process when ABC's output is not flushed
through its prompt. The project does not change the installed tools, and a watchdog in seconds is
not used. The hang needs TERM unset or dumb, as in CI's shell, and a long TMPDIR, which the run
folder's tmp was. flow/run.py now gives the tools a short scratch folder of their own under /tmp,
and with TERM unset and the run folder as deep as the sign-off's the flow routed (no violation,
97.19 ns setup and 0.150 ns hold slack, ``env -u TERM python3 flow/run.py``, 2026-12-23).

Open-loop gain at the 0.3 V reset level
---------------------------------------

The ac bench held the op-amp's output at 0.7 V only, and there the gain met 66 dB with room
(69.5 dB at slow). The output sits at vcm = 0.3 V in every unity-gain reset and at the start of
every search trial, and there the gain was 61.4 dB at slow, 60.9 in gain 8 and 61.5 in state B
(extracted op-amp, ``signoff sim signoff/baytrim.toml ac --corner slow`` after the bench gained
its 0.3 and 0.5 V copies), and 59.7 to 62.1 dB at the hot crossings (schematic). M6's top had
0.175 V across it at slow and sat 17 mV under its vdsat, so its output resistance fell.

M6's gate sits at the load's gate line at balance, and M6's top has the load top's threshold, so
the two tops pinch off at the same voltage: M6's margin at 0.3 V out is about the load top's
margin at 0.7 V out less (gl - 0.3 V). Only a lower gl, that is a lower current density in both,
gives M6 room. We tried, on the op-amp with its bias and DAC at mid code (schematic, an
exploration deck with the output servoed at each level, nominal sample, least gain over the hot
crossings of tt, ss, ff, sf and fs):

1. M6 split differently at the same density (bottom doubled, top narrowed to rebalance): 61.7 dB.
   A wider top with a narrower bottom raised the gain at 0.5 and 0.7 V to 73 to 77 dB and left
   it at 61 dB at 0.3 V.
2. A shorter top for M6 alone (L = 1 um, whose threshold is 20 to 27 mV higher): +3 dB, but the
   balance no longer tracked gl (-9 to +8 mV over the crossings). Short tops in both the load
   and M6 kept the tracking and lost 2 dB of first-stage gain.
3. Both at a lower density: widths times 1.5 gave 65.4 dB, times 2 gave 66.5 dB (65.8 in gain
   8 at ff, 1.08 V, 125 C). The load's top lengthened to 3 um, twice as wide as the density
   alone needs, keeps the first stage's gain: 66.7 dB in gain 8 at ff, 1.08 V, 125 C, the least.

The op-amp now has the load's bottoms at 1u/2u, its tops at 2.7u/3u, M6's bottom at 0.98u/2u and
its top at 4.3u/4u. The price is the load top's own margin where gl is least: at ff, 125 C gl
sits near 0.27 V and the top keeps about 10 mV over vdsat (schematic deck), against 54 mV before
and the project's 50 mV. Every corner keeps 86 mV or more. A load top at 50 mV there and 66 dB at
0.3 V out can't both be had with this topology, because the first needs gl at about 0.3 V plus
the top's own margin and the second needs it below that.

``make crossings`` on the extracted op-amp (2026-12-23, sixteen crossings) gives at least 66.68 dB
over the output range in every mode (gain 8, ff, 1.08 V, 125 C) and the load top's margin under
50 mV at five hot crossings: 8.4 and 9.8 mV at ff (1.08 and 1.32 V), 26.9 mV at fs, 1.08 V, and
45.9 and 47.2 mV at tt. The larger gate capacitance on gl and g6 damps the loop more: the settling
at slow grew from 1.88 to 2.06 us in gain 4 and 3.44 to 3.49 us in gain 8, the tuned step no
longer reaches the band's edge at any corner, and the held drift in gain 8 at ff, 1.32 V, 125 C
grew from 0.122 to 0.139 mV (settle bench on both op-amps). The compensation sweep was not rerun.

The two listed misses of the chopped input moved as follows (CI runs of 2026-12-23, extracted
op-amp, DAC and network, before and after the change). The op-amp's two-state mean at the searched
code went from -0.119 to +0.061 mV (standard deviation 44 to 61 uV, 12 of 40 samples outside
+-50 uV) to -0.061 to +0.083 mV (29 to 36 uV, 9 of 40 outside). The held drift in gain 8 in state
B went from 0.204 to 0.165 mV at slow, against 0.1 mV. Both stay in the pending list.

