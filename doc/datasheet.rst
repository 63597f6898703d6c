Baytrim datasheet
=================

Baytrim is a self-trimming micropower switched-capacitor amplifier with a gain of 4 or 8, built from
the sg13_lv devices of IHP SG13G2 for the always-on pressure-bridge interface of an automotive
body-electronics chip. The static pin g8 selects the gain, and the static pin chop chops the
op-amp's first stage. It samples its input on phi1, amplifies
on phi2 into the next stage's 1 pF sampling capacitor, and trims its own op-amp offset with a 6-bit
current DAC each time it is enabled. The op-amp is compensated for minimum settling time rather than
for a fixed phase margin, and the trim runs each time the stage is enabled rather than once on the
tester.

Operation
---------

The gain network is built from one unit capacitor Cu of 200 fF. The sampling capacitor Cs is 16
units (3.2 pF), and the feedback capacitor is split into two halves of 2 units (0.4 pF each). Cfa
is connected from the inverting input inn to out, and Cfb from inn to a node fb, which a
transmission gate connects to out.

In the sampling phase (phi1) the bottom plates of Cs take vin while their top plates sit at vcm,
and the op-amp resets itself in unity gain across Cfa and Cfb. In the amplifying phase (phi2) the
bottom plates go to vcm and the top plates join inn, so the charge moves onto the feedback
capacitor. With g8 low (gain 4) fb stays on out, so Cfa and Cfb act as one 0.8 pF capacitor and the
output settles to::

    out = vcm + 4 (vin - vcm) + 5 Vos

With g8 high (gain 8) fb goes to vcm through a second gate during phi2. Only Cfa then takes the
charge, and the output settles to::

    out = vcm + 8 (vin - vcm) + 10 Vos

Vos is the op-amp's input offset, which the noise gain multiplies. In gain 8 Cfb still loads inn,
so the noise gain is 1 + (Cs + Cfb)/Cfa = 10. Referred to the input, the offset is 1.25 Vos in both
gains. An input step of 0.1 V in gain 4, or 0.05 V in gain 8, gives the 0.4 V output step from
0.3 V to 0.7 V on which the settling rows are measured.

In gain 8 fb still follows out during phi1, so Cfb is shorted in the reset as in gain 4 and the
reset loop is the same in both gains. fb goes back to out only when phi1 rises, after the next
stage has taken its sample, because doing so when phi2 falls would put Cfb's charge on the held
output. The feedback factor halves in gain 8, and to keep the settling time g8 also switches in
three more tail copies in the op-amp (through a PMOS switch) and one more self-cascode load unit on
each side (through NMOS drain switches). The load then runs at the same current density in both
gains. A unit that is switched out does not float. The idle tail copies hold their side of the
switch at vdd, and each idle load unit pulls its drain to vss.

The op-amp is a two-stage Miller amplifier with Cc = 1.1 pF and Rz = 35 kohm, chosen so that the
first peak of the step stays inside the 0.1% band in both gains. Gain 4, whose loop is the less
damped, sets Cc (see the compensation notes, "How the tuning is found"). The phases block makes an
early and a late phi1. The top-plate switches and the switches on inn open on the early one and the
bottom-plate switches on the late one, so the top-plate switches' charge injection does not depend
on the signal.

When en rises, the bias starts and the search logic raises cal. With cal high both plates of Cs
sit at vcm, inn is tied to vcm (inp always is), and the read gate passes the output to the logic as
comp. The logic waits 4 periods of phi1 for the bias, then runs six successive-approximation trials
from the MSB. Each trial sets its bit, closes the op-amp in unity gain for one period (zero high),
lets it run open loop for 8 periods and keeps the bit if the output has risen past the read gate's
threshold. While cal is high the DAC also adds a rounding current, which shifts every decision by
half an LSB so that the search rounds rather than truncates. On the phi1 edge of the sixth decision
cal falls and done rises, and the code is held until en falls. The stage must therefore be clocked
from enable on, and out follows vin only once done is high. With en low the bias is off and the
stage draws leakage only.

The held code cancels the offset at the temperature of the search. The DAC's correction scales
with absolute temperature, while the threshold mismatch that it cancels does not, so the residual
offset grows as the temperature moves away from that of the search. To keep the offset within the
specification's +-0.8 mV, the stage must be enabled again after its temperature has moved.

en must be low while vdd comes up. The search logic is reset only while en is low, so a stage that
powers up with en already high (en tied to vdd, for example) fails: done may never rise, or may
rise at once with an untrimmed code.

The search trims the op-amp as g8 sets it, because the gain-8 tail and load units change its
offset. g8 must therefore change only while en is low. A change while en is high takes effect at
once, the sample of that period is wrong, and the offset stays trimmed for the other gain until the
next enable.

With chop high the op-amp's first stage is chopped once calibration is done. Three pairs of NMOS
switches, driven by cha and chb from the logic's chs, swap the roles of the input pair's halves,
the load's halves and the DAC's two outputs. In state A (chs low) inn drives M1, the load's gates
follow node a (trima), and the second stage's gate and Rz sit on node b (trimb), as without the
chopper. In state B inn drives M2, the load's gates follow node b, and the second stage's gate
and Rz sit on node a. The signal keeps its polarity and its range, and every first-stage error,
the trim's correction included, changes sign. No chopper switch carries DC current, so the
chopper costs no headroom, and with chop low the stage stays in state A.

The search always runs in state A. After done, while chop is high, the logic toggles chs at every
rise of phi1, so the state changes inside the unity-gain reset and its switch charge settles
before the sampling switches open. Consecutive amplified samples then carry the first stage's
residual offset with opposite signs, and chs tells the next stage which state each sample comes
from. A next stage averages each pair of consecutive samples (one with chs low, one with chs
high). For example, with a residual of +0.2 mV in state A the samples of a held input read
vcm + 4 (vin - vcm) + 1.0 mV and vcm + 4 (vin - vcm) - 1.0 mV in turn (the noise gain of 5 on
+0.2 and -0.2 mV), and their mean loses that term. chop is sampled when en rises, so like g8 it
may change only while en is low. A change while en is high changes nothing until the next enable.

Pins
----

The top level is the subcircuit ``baytrim``.

======  =========  ========================================================================
Pin     Direction  Function
======  =========  ========================================================================
vdd     supply     1.08 to 1.32 V
vss     ground
iref    input      1 uA reference current, flowing into the pin
en      input      enable, whose rising edge starts a calibration (low turns the bias off), low while vdd comes up
g8      input      gain select, low for a gain of 4 and high for 8, changed only with en low
chop    input      chopped input, high to chop the op-amp's first stage after done, changed only with en low
vin     input      signal, sampled on phi1
vcm     input      common mode, 0.3 V
phi1    input      sampling phase, also the search logic's clock
phi2    input      amplifying phase
out     output     0.3 to 0.7 V into the next stage's 1 pF sampling capacitor
done    output     high from the end of calibration until en falls
chs     output     chopper state of the sample being amplified, low for state A and high for state B
======  =========  ========================================================================

The blocks are one subcircuit each. The top level joins them with the internal nets inp, inn, vbp,
vbpc, vbpd, trima, trimb, code0 to code5, cal, zero, comp, g8b, cha and chb, and with the phases
block's fifteen switch drives to the network (sample, sampleb, hold, holdb, park, parkb, join,
joinb, resetn, resetp, tie, fbout, fboutb, fbvcm and fbvcmb).

=========  ==============================================  =========================================
Block      Ports                                           Contents
=========  ==============================================  =========================================
bias       vdd vss iref en vbp vbpc vbpd                   NMOS self-cascode mirror from iref, PMOS
                                                           reference diodes for the op-amp (vbp),
                                                           the DAC cascodes (vbpc) and the DAC units
                                                           (vbpd), power-down switches on en
opamp      vdd vss inp inn out vbp trima trimb g8 g8b      PMOS input pair, NMOS self-cascode mirror
           cha chb                                         load (trima on the diode side in state A,
                                                           trimb in state B), NMOS self-cascode
                                                           second stage, cap_cmim Cc and rppd Rz
                                                           (parameters cc and rz), the gain-8 tail
                                                           copies and load units with their switches
                                                           on g8 and g8b, and the chopper's input,
                                                           gate-line and output-tap switch pairs on
                                                           cha and chb
trimdac    vdd vss vbpd vbpc code0 code1 code2 code3       63 cascoded PMOS units in binary groups,
           code4 code5 cal trima trimb                     each steered to trima or trimb by its
                                                           bit, and the rounding current on cal
phases     vdd vss phi1 phi2 cal zero g8 chs sample        the kit's gates that make early and late
           sampleb hold holdb park parkb join joinb        phi1, the network's switch drives from
           resetn resetp tie fbout fboutb fbvcm fbvcmb     phi1, phi2, cal, zero and g8, g8b for the
           g8b cha chb                                     op-amp, and the chopper drives cha and chb
                                                           from chs, with estimated wire loads
network    vdd vss vin vcm inp inn out sample sampleb      Cs, Cfa and Cfb of cap_cmim units, the
           hold holdb park parkb join joinb resetn         NMOS and CMOS switches with their
           resetp tie fbout fboutb fbvcm fbvcmb            dummies, and the two gain gates on fb
readgate   vdd vss out cal comp                            NAND of out and cal whose out input draws
                                                           little current near its threshold
sarlogic   vdd vss clk en comp chop code0 code1 code2      the SystemVerilog search logic and the
           code3 code4 code5 cal zero done chs             chopper state in d_cosim, with the kit's
                                                           output buffers
=========  ==============================================  =========================================

The op-amp, the trim DAC and the gain network are drawn (see Layout below). The bias block, the
phases block and the read gate are schematics, and the logic is run as SystemVerilog.

Operating conditions
--------------------

=========================  =======  =======  ==========  ======
Condition                  Min      Typical  Max         Unit
=========================  =======  =======  ==========  ======
Supply vdd                 1.08     1.2      1.32        V
Temperature                -40      27       125         C
Reference current iref              1                    uA
Common mode vcm                     0.3                  V
Input vin in gain 4        vcm               vcm + 0.1   V
Input vin in gain 8        vcm               vcm + 0.05  V
Clock frequency                     100                  kHz
Load on out                         1                    pF
=========================  =======  =======  ==========  ======

The two phases do not overlap. In each 10 us period of the testbenches phi2 is high from 0.1 us
to 4.9 us and phi1 from 5.1 us to 9.9 us, with 5 ns edges, which leaves 0.2 us between them. The
settling time is counted from the start of phi2, and the final value is read 50 ns before phi2
falls. The testbenches drive every voltage input through 2 kohm and load out with the next stage's 1 pF,
which samples through its own CMOS switch on phi2 and is reset to vcm on phi1.

The rows are held at four corners, some at tt alone as the results table shows:

==========  =======  ======  ===========  ==========
Corner      Process  vdd     Temperature  R and C
==========  =======  ======  ===========  ==========
tt          tt       1.2 V   27 C         typical
slow        ss       1.08 V  125 C        worst case
fast        ff       1.32 V  -40 C        best case
slow_cold   ss       1.08 V  -40 C        worst case
==========  =======  ======  ===========  ==========

Results
-------

Every figure comes from one sign-off run, and the source column says what it was simulated on.
The rows for gain 8 run the same benches with g8 high. In the transistor benches (ac, noise,
settle, startup, trim and stage) the op-amp, the DAC and the network are their extracted layouts,
and the bias block, the phases block and the read gate are schematics. The noise and start-up
benches have no gain network.

.. include:: results.rst

Plots
-----

The plots are drawn by ``make plots`` from a run folder, and each one names its run and what was
simulated under it.

.. image:: settling.png

The 0.4 V step in gain 4 at the four corners, with the chosen tuning (Cc = 1.1 pF) and the same
amplifier tuned for a monotonic step (Cc = 1.5 pF). The lower panel shows the error from the final
value in percent of the step. The tuned step's first peak stays inside the shaded 0.1% band at every
corner, and at no corner does it reach the band's edge: Cc was set on the denser second stage, and
with today's op-amp the loop is more damped (fast comes closest, near 0.01%), so the tuning is not
the least Cc of the compensation notes any more (that sweep is not rerun). The monotonic tuning
creeps into the band from below.

.. image:: settling_gain8.png

The 0.4 V step in gain 8 at the four corners, from a 0.05 V input step, with the same two tunings.
The feedback factor is half that of gain 4, so the loop is more damped and both tunings approach
the band from below. The chosen tuning settles within 3.49 us at slow, while the monotonic one
would take 4.32 us there, over the specification's 4 us.

.. image:: loop_gain.png

The loop gain of the amplifying loop (gain network and next-stage load) and of the unity-gain reset
loop in gain 4, by Middlebrook's double injection at the op-amp's inverting input, with the phase
margin in the legend. The amplifying loop's gain falls and its phase rises below about 100 Hz
because the 1 Tohm shunt on every node loads the summing node there (design notes, "Static gain
error read where the shunt loads the summing node"), which is far below the crossover.

.. image:: noise.png

The op-amp's input-referred noise density at tt, open loop at 0.7 V out with the DAC at mid code,
in state A. The curve falls nearly as one over the square root of frequency from 3 to 10 kHz (268
to 154 nV/rtHz) and flattens above, toward the white floor of about 62 nV/rtHz that it reaches
between 300 kHz and 1 MHz. At 100 kHz the density is 73.1 nV/rtHz, of which the white floor
carries about three quarters of the power ((62/73.1)^2) and flicker noise the rest. It rises
again above about 2 MHz. Figures from the noise bench of the CI run of 2026-12-23 (extracted
op-amp and DAC).

Chopped input
-------------

Chopping removes what flips with the state: the first stage's residual offset after the trim and
its flicker noise, which moves up to half the sampling rate. The mean of a state-A and a state-B
sample keeps what does not flip: the network's charge injection, the second stage's term (its
balance, M6's gate less the load diode's, over the first stage's gain of 34 to 37 dB) and the
chopper's own charge at each change of state, which the reset takes up before the next sample.

.. image:: chopped.png

The op-amp's offset at the searched code in gain 4, from the trim bench's DC points in both
states, for the ten transistor samples at each corner, and their two-state mean beside the
model's thousand means. In the CI run of 2026-12-23 (extracted op-amp, DAC and network) the offset
lies within -0.236 to +0.242 mV in state A and -0.24 to +0.36 mV in state B, and the two-state
mean within -0.061 to +0.083 mV, with a standard deviation of 29 to 36 uV at a corner. 9 of the 40
samples lie outside the project's +-50 uV target, which stays open. The second stage's balance
spreads by 1.8 to 2.0 mV and sets most of the mean. The model's means spread by 21 to 26 uV, about
seven tenths of the transistors' spread. Its random part comes from the second stage's and the load
diodes' mismatch (16.7 and 15.6 uV at tt), and what it leaves out has not been found.

The whole stage with chop high keeps its gain at 3.988 to 3.991 at the four corners, and the mean
of its two samples lies within +0.064 to +0.104 mV at tt over three samples, of which the
injection is 0.043 to 0.051 mV. In state B the op-amp settles in 0.98 to 2.04 us in gain 4 and 1.82
to 3.48 us in gain 8, with 74.7 to 90.2 degrees of reset-loop margin and 70.3 to 79.0 dB of DC
gain over the output range, all within 1.5 degrees and 0.02 dB of state A. The held output's drift
in gain 8 in state B is 0.165 mV at slow, against the project's 0.1 mV, and stays open.

Layout
------

.. image:: opamp_layout.png

The op-amp, with its input pair and self-cascode load in common-centroid arrays with dummies at the
ends, the three gain-8 tail copies interleaved with the six tail copies, the chopper's four switch
stacks (inputs, gate line and output tap) placed symmetrically beside the pair and the load so
that both states see the same parasitics, Cc as a cap_cmim and Rz as a folded rppd.

.. image:: trimdac_layout.png

The trim DAC, whose 63 unit sources and rounding source sit in one common-centroid array inside a
ring of dummy units.

.. image:: network_layout.png

The gain network, whose 20 units of 200 fF sit in one common-centroid array inside a ring of dummy
units, with Cs, Cfa and Cfb each point-symmetric about the centre, and whose switches and their
dummies sit in guard rings beside the array.

Model
-----

A model of errors and noise (model notes) predicts the stage's settling, static gain error,
residual offset, chopped two-state mean and sampled noise from block runs that its bench makes at
each corner, in each gain and chopper state, on the same extracted op-amp, DAC and network. Its
rows in the table above are the model's figures. Its 1% settling time lies within 0.3 to 7.2% of
the transistors' in gain 4, 0.6 to 4.0% in gain 8 and 0.4 to 5.3% in state B, against the
specification's 15%, and its 0.1% settling time within 0.2 to 7.5% in gain 4.

.. image:: offset.png

The op-amp's offset before trim (at mid code) and after the search in gain 4, at each corner. The
bars are the trim bench's ten transistor samples, and the shaded histograms the model's thousand
samples, drawn from the kit's mismatch coefficients over the drawn device areas with a fixed seed.
Before trim the ten samples spread with a standard deviation of 2.17 to 2.46 mV and the model with
1.92 to 2.29 mV. After the search the transistor samples spread by 0.144 to 0.183 mV and the model
by 0.118 to 0.180 mV, and every model sample lies within 0.423 mV, so the model's yield against the
0.8 mV limit is 100% at every corner, and against the stage's 1.0 mV limit also 100% in both gains.
The model notes ("Model against the transistor samples") say what ten samples can tell.

The noise of the clocked stage is an estimate from ``.noise``, since ngspice has no periodic noise
analysis. Referred to the input, one amplified sample carries 108 uV rms at tt in gain 4 (95 to
123 uV over the corners) and 90 uV in gain 8 (81 to 101 uV), of which the op-amp's density through
the closed loop is the largest share and kT/C of the sampling and reset capacitors most of the
rest. Every figure in this section comes from the CI run of 2026-12-23 (the results table).

Logic
-----

The search logic passes a self-checking SystemVerilog testbench around a model of the op-amp, DAC
and read gate (search logic notes), with no failure over 1653 searches: offsets across the whole
trim range and either side of every code boundary, en falling mid-search, comp at x or moving
across its threshold at a decision edge, and chop high and low, with chs checked to stay still
while cal is high or the sampled chop is low and to toggle every period after done with chop
high. Its reset test in Icarus finds no unknown output. Through the kit's stock OpenROAD flow
(flow notes) the logic with chs is 144 cells on a 140 um square die, routed with no violation, with
97.19 ns of setup slack and 0.150 ns of hold slack at the worse of the slow and fast corners with a
5% derate, against the 10 us clock of phi1, in the CI run of 2026-12-23.
