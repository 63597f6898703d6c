Baytrim datasheet
=================

Baytrim is a self-trimming micropower switched-capacitor amplifier with a gain of 4, built from
the sg13_lv devices of IHP SG13G2 for the always-on pressure-bridge interface of an automotive
body-electronics chip. It samples its input on phi1, amplifies on phi2 into the next stage's 1 pF
sampling capacitor, and trims its own op-amp offset with a 6-bit current DAC each time it is
enabled. The op-amp is compensated for minimum settling time rather than for a fixed phase margin,
and the trim runs each time the stage is enabled rather than once on the tester.

Operation
---------

In the sampling phase (phi1) the bottom plates of Cs, four units of Cu (400 fF each), take vin
while their top plates sit at vcm, and the op-amp resets itself in unity gain across Cf, one unit
of Cu. In the amplifying phase (phi2) the bottom plates go to vcm and the top plates join the
inverting input, so the charge moves onto Cf and the output settles to::

    out = vcm + 4 (vin - vcm) + 5 Vos

where Vos is the op-amp's input offset, which the noise gain of 5 multiplies. An input of
vcm + 0.1 V therefore gives the 0.4 V output step from 0.3 V to 0.7 V on which the settling rows
are measured. The op-amp is a two-stage Miller amplifier with Cc = 1.1 pF and Rz = 25 kohm,
chosen so that the first peak of that step just reaches the 0.1% band (see the compensation notes,
"How the tuning is found"). The top-plate switches open before the bottom-plate switches at the
end of phi1, so their charge injection does not depend on the signal.

When en rises, the bias starts and the search logic raises cal. With cal high the network ties the
op-amp's inputs to vcm, and the read gate passes the output to the logic as comp. The logic waits 4
periods of phi1 for the bias, then runs six successive-approximation trials from the MSB. Each
trial sets its bit, closes the op-amp in unity gain for one period (zero high), lets it run open
loop for 8 periods and keeps the bit if the output has risen past the read gate's threshold. While
cal is high the DAC also adds a rounding current, which shifts every decision by half an LSB so
that the search rounds rather than truncates. On the phi1 edge of the sixth decision cal falls
and done rises, and the code is held until en falls. The stage must therefore be clocked from enable
on, and out follows vin only once done is high. With en low the bias is off and the stage draws
leakage only.

Pins
----

The top level is the subcircuit ``baytrim``.

======  =========  ==================================================================
Pin     Direction  Function
======  =========  ==================================================================
vdd     supply     1.08 to 1.32 V
vss     ground
iref    input      1 uA reference current, flowing into the pin
en      input      enable, whose rising edge starts a calibration (low turns the bias off)
vin     input      signal, sampled on phi1
vcm     input      common mode, 0.3 V
phi1    input      sampling phase, also the search logic's clock
phi2    input      amplifying phase
out     output     0.3 to 0.7 V into the next stage's 1 pF sampling capacitor
done    output     high from the end of calibration until en falls
======  =========  ==================================================================

The blocks are one subcircuit each, and the top level joins them with the internal nets inp, inn,
vbp, vbpc, vbpd, trima, trimb, code0 to code5, cal, zero and comp.

=========  =============================================  ========================================
Block      Ports                                          Contents
=========  =============================================  ========================================
bias       vdd vss iref en vbp vbpc vbpd                  NMOS self-cascode mirror from iref, PMOS
                                                          reference diodes for the op-amp (vbp),
                                                          the DAC cascodes (vbpc) and the DAC units
                                                          (vbpd), power-down switches on en
opamp      vdd vss inp inn out vbp trima trimb            PMOS input pair, NMOS self-cascode mirror
                                                          load (trima on the diode side, trimb on
                                                          the output side), NMOS self-cascode
                                                          second stage, cap_cmim Cc and rppd Rz
                                                          (parameters cc and rz)
trimdac    vdd vss vbpd vbpc code0 ... code5 cal trima    63 cascoded PMOS units in binary groups,
           trimb                                          each steered to trima or trimb by its
                                                          bit, and the rounding current on cal
network    vdd vss vin vcm phi1 phi2 cal zero inp inn     Cs and Cf of cap_cmim units, NMOS and
           out                                            CMOS switches with their clock gates and
                                                          delays, the cal and zero switches
readgate   vdd vss out cal comp                           NAND of out and cal whose out input draws
                                                          little current near its threshold
sarlogic   vdd vss clk en comp code0 ... code5 cal zero   the SystemVerilog search logic in
           done                                           d_cosim, with the kit's output buffers
=========  =============================================  ========================================

The op-amp and the trim DAC are drawn (see Layout below). The bias block, the network and the read
gate are schematics, and the logic is run as SystemVerilog.

Operating conditions
--------------------

=========================  =======  =======  =========  ======
Condition                  Min      Typical  Max        Unit
=========================  =======  =======  =========  ======
Supply vdd                 1.08     1.2      1.32       V
Temperature                -40      27       125        C
Reference current iref              1                   uA
Common mode vcm                     0.3                 V
Input vin                  vcm               vcm + 0.1  V
Clock frequency                     100                 kHz
Load on out                         1                   pF
=========================  =======  =======  =========  ======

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
In the transistor benches (ac, noise, settle, startup, trim and stage) the op-amp and the DAC are
their extracted layouts and the bias block, the network and the read gate are schematics.

.. include:: results.rst

Plots
-----

The plots are drawn by ``make plots`` from a run folder, and each one names its run and what was
simulated under it.

.. image:: settling.png

The 0.4 V step at the four corners, with the chosen tuning (Cc = 1.1 pF) and the same amplifier
tuned for a monotonic step (Cc = 1.5 pF). The lower panel shows the error from the final value in
percent of the step. The tuned step's first peak stays inside the shaded 0.1% band at every corner
(it is largest at fast), and the monotonic tuning creeps into the band from below.

.. image:: loop_gain.png

The loop gain of the amplifying loop (gain network and next-stage load) and of the unity-gain
reset loop, by Middlebrook's double injection at the op-amp's inverting input, with the phase
margin in the legend. The amplifying loop's gain falls and its phase rises below about 100 Hz because the 1 Tohm
shunt on every node loads the summing node there (design notes, "Static gain error read where the
shunt loads the summing node"), which is far below the crossover.

.. image:: noise.png

The op-amp's input-referred noise density at tt, open loop at 0.7 V out with the DAC at mid code.
Flicker noise sets the density at 100 kHz (the curve falls nearly as one over the square root of
frequency up to a few hundred kilohertz), and the density rises again above about 2 MHz.

Layout
------

.. image:: opamp_layout.png

The op-amp, with its input pair and self-cascode load in common-centroid arrays with dummies at the
ends, Cc as a cap_cmim and Rz as a folded rppd.

.. image:: trimdac_layout.png

The trim DAC, whose 63 unit sources and rounding source sit in one common-centroid array inside a
ring of dummy units.

Model
-----

A model of errors and noise (model notes) predicts the stage's settling, static gain error,
residual offset and sampled noise from block runs that its bench makes at each corner on the same
extracted op-amp and DAC. Its rows in the table above are the model's figures. Its 1% settling
time lies within 2.1 to 8.1% of the transistors' at the four corners, against the specification's
15%.

.. image:: offset.png

The op-amp's offset before trim (at mid code) and after the search, at each corner: the bars are
the trim bench's ten transistor samples, and the shaded histograms the model's thousand samples,
drawn from the kit's mismatch coefficients over the drawn device areas with a fixed seed. After
the search the two agree (standard deviation 0.105 to 0.160 mV in the model, 0.117 to 0.146 mV in
the transistor samples), and every model sample lies within 0.321 mV, so the model's yield against
the 0.8 mV limit is 100% at every corner, and against the stage's 1.0 mV limit also 100%. Before
trim the transistor samples spread more (2.7 to 2.8 mV against 2.0 to 2.15 mV), which the model
notes discuss.

The noise of the clocked stage is an estimate from ``.noise``, since ngspice has no periodic noise
analysis. Referred to the input, one amplified sample carries about 120 uV rms at tt (102 to
135 uV over the corners), of which the op-amp's density through the closed loop is the largest
share and kT/C of the sampling and reset capacitors most of the rest.

Logic
-----

The search logic passes a self-checking SystemVerilog testbench around a model of the op-amp, DAC
and read gate (search logic notes), with no failure over 1633 searches: offsets across the whole
trim range and either side of every code boundary, en falling mid-search, and comp at x or moving
across its threshold at a decision edge. Its reset test in Icarus finds no unknown output. Through
the kit's stock OpenROAD flow (flow notes) the logic is 136 cells on a 140 um square die, routed
with no violation, with 97.7 ns of setup slack and 0.167 ns of hold slack at the worse of the slow
and fast corners with a 5% derate, against the 10 us clock of phi1.
