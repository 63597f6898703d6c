Model of errors and noise
=========================

The model predicts the stage's settling, static gain error, residual offset after the search and
sampled noise from a handful of block runs, and carries records that are too long for transistors,
such as a thousand mismatch samples of the search. It lives in ``baytrim/model.py`` as plain
equations. The ``model`` bench (``baytrim/model_bench.py``) makes the block runs at the corner and in
the gain setting it is given, on the same extracted op-amp and DAC and the same schematics as every
other bench, takes the parameters from them and prints the model's figures beside the transistors'
own 1% settling time from a settle run of its own. No parameter is typed in from an earlier run.

Parameters
----------

Every parameter comes from one of four runs that the bench makes at its corner, each in the gain
setting of the row (``SIGNOFF_GAIN``, gain 4 when the row names none).

========================================  =========================================================
Parameter                                 Run
========================================  =========================================================
loop gain T(f) of the amplifying loop     ac deck, Middlebrook's double injection (as the ac bench)
open-loop gain A0                         ac deck, least of the open-loop gains at 0.3, 0.5 and 0.7 V out, 1 Hz
gm and current of every matched device    ac deck, operating point of the open-loop copy at 0.7 V out
tail and second-stage currents            ac deck, operating point
offset at codes 0, 32 and 63              DC points of op-amp and DAC in unity gain, cal low
rounding shift                            DC point at code 32 with cal high, less the one with cal low
second stage's balance V(g6) - V(gl)      DC point at code 32, cal low
first-stage gain A1                       ac deck, gm and gds of the pair and the b-side load stacks
read gate threshold                       DC sweep of the read gate's out input with cal high
Cs, Cfa, Cfb, Cc, next stage's 1 pF       the simulator's values of the netlist's cap_cmim at the corner, by their nets
input noise density                       noise bench (``.noise``), 1 kHz to 10 MHz
Pelgrom coefficients                      the kit's mismatch parameters (delvto and factuo)
device areas                              w l m of each device in the extracted netlist
K and the clock period                    the logic's d_cosim wrapper, and the 100 kHz of the phases
========================================  =========================================================

Settling
--------

The loop gain is fitted between 10 Hz and five times its crossover with two poles, a zero and
the doublet of the bias line::

    T(s) = T0 (1 + s/wz) / ((1 + s/p1) (1 + s/p2)) * (1 + s/zd) / (1 + s/pd)

The doublet is a pole pd and a zero zd close together near the crossover. The output swing
reaches the bias line vbp through the gate-drain capacitance of the second-stage source's nine
copies, and vbp answers with the bias block's conductance over the gate capacitance of every copy
on it. The pair moves the loop's magnitude by about 1% and its phase by about half a degree, and
the settling's tail follows it (design notes, "Model's settling in gain 4 and the bias line's
doublet"). The fit first places the two poles and the zero, then starts the doublet at the
deepest dip in phase of the measured loop over that fit and fits all six together. A doublet
with either frequency outside the fitted band is no doublet of the band and is left out, and the
bench prints whether it kept one (``loop_doublet``) and where (``doublet_pole_mhz`` and
``doublet_zero_mhz``). The closed loop T/(1 + T) has the roots of the denominator plus the
numerator for its poles, and its step response follows by partial fractions.
The output slews while the linear response would move faster than the slew rate

    SR = min(I5 / Cc, I7 / (Cc + CL)),   CL = C_next + Cf (1 - beta)

because the first stage can put at most its tail current I5 into Cc, and a rising output gets at
most the second-stage source's I7 for Cc and the load together. Cf is the feedback capacitance of
the setting (below), and I5 includes the gain-8 tail copies when g8 switches them in. With r the largest slope of the
linear unit step, the output slews until the part of the step left is SR/r, and the linear loop
settles the rest. The figure compared with the transistors is the 1% settling time of the 0.4 V
step, and the 0.1% settling time is compared beside it (``settle_fine_error_pct``, a row with no
bound).

Static gain error
-----------------

The closed loop's gain falls short of its ideal value by 1/(1 + A0 beta), with beta read as the
ratio of the loop gain to the open-loop gain at 1 kHz.

Residual offset
---------------

Each sample's offset at mid code is the nominal DC point plus the mismatch of the input pair, the
self-cascode load and the DAC. Every matched device gets a threshold shift and a current-factor
error drawn with the kit's sigmas over its drawn area, and moves its current by -gm dVt + I dbeta.
In a self-cascode the triode bottom's error reaches the drain scaled by gms_top/(gds_bottom +
gms_top) and the top's by gds_bottom/(gds_bottom + gms_top). The current difference is referred to
the input through gm1. In gain 8 each side of the load has a second self-cascode, the unit that g8
switches in, and its error adds to that side's. Each binary group of the DAC gets a relative current
error with the unit's sigma over the square root of its unit count, and moves the offset by 2^k LSB
when it is steered from trima to trimb.

The search is then run on every sample as the logic runs it. A trial keeps its bit when the
offset at the trial code, plus the rounding shift that cal turns on, is above the decision level

    v* = (V_read - vcm) / (A0 (1 - exp(-K T p1)))

the least input that moves the open-loop output from vcm to the read gate's threshold in the K
periods of the wait. The residual offset is the offset at the code found, with cal low. The stage
offset adds the network's injection, which the bench reads from its own settle run at mid code
(the amplifying phases with no step hold vcm + NG Vos + G Vinj, with G the setting's gain and NG
its noise gain), to the offset factor NG/G times the residual.

The thousand samples use a fixed seed, so every run draws the same ones. The figures are reported
with no bound, and their yields are against the specification's 0.8 mV for the trimmed offset and
1.0 mV for the stage.

Chopped two-state mean
----------------------

In state B the input pair, the load and the DAC swap roles, so every first-stage term of the
offset changes sign, and the mean of the offsets in the two states holds what does not: the
second stage's need at its gate against the load diode's gate voltage, over the first stage's
gain A1. The DC points read at out = vcm, and there the second stage needs its gate g6 at the
voltage at which M6's stack sinks M7's current. In state A the diode is the load's a side and in
state B its b side, so the mean holds the mean of the two diodes::

    V2 = (Vbal + (dI7 - dI6)/G6 + (dI3/G3 + dI4/G4)/2) / A1

Vbal is the balance V(g6) - V(gl) of the nominal DC point at mid code. dI6, dI3 and dI4 are the
current errors of the second stage's self-cascode and of the two load stacks at fixed terminal
voltages, drawn as for the offset above (the stack weights included), and dI7 that of the
second-stage source. G is each stack's transconductance, the bottom's and top's gm in the stack's
weights. A1 is gm1 over the conductance of node b, M2's gds and the output conductance of the
b-side stacks, gds_top gds_bottom / (gms_top + gds_bottom + gds_top). The chopper's own charge
does not reach the DC points, and in the stage it falls inside the unity-gain reset, whose loop
absorbs it before the sampling switches open. The thousand samples of V2 use the same draws of
the load as the offset before trim, and the bench prints their mean, standard deviation and
largest magnitude, the shares of the second stage and of the diodes, and their yield against the
project's target of 50 uV.

Sampled noise
-------------

The noise of the clocked stage is an estimate from ``.noise``, because ngspice has no periodic
noise analysis and its devices are silent in a transient. The estimate adds four input-referred
terms of one amplified sample: kT/Cs left on the sampling capacitors when phi1 opens, kT/(Cs + Cf)
stored on inn by the unity-gain reset and seen through the noise gain 1/beta, the op-amp's
``.noise`` density integrated through the closed loop T/(1 + T) and times 1/beta, and kT/C of the
next stage's own capacitor. All but the first are divided by the gain of the setting. The reset
term takes Cfa + Cfb in both gains, because fb follows out through the reset. The density is
integrated from 1 kHz, so flicker noise below that, which the reset removes as it removes the
offset, is left out. The noise deck holds the op-amp alone, and the bench ties its g8 and g8b pins
for the setting, so the density in gain 8 is that of the op-amp with its gain-8 tail and load
units.

Gain settings
-------------

The g8 pin changes the network and the op-amp, and the bench runs each of its decks in the row's
setting: the ac deck (loop gain, A0 and the operating point of the gain-8 units), the DC points
(LSB, rounding shift and offset at mid code of the op-amp with those units), the noise deck and
the settle deck (whose input step is 0.4 V over the gain). The network enters through its three
capacitor groups, which the bench finds by the nets of their plates (Cs from top to bot, Cfa from
inn to out, Cfb from inn to fb), so the extracted network serves as well as the schematic with
whatever names the extractor gives its devices.

=====================================  ==========================  ==============================
Quantity                               gain 4                      gain 8
=====================================  ==========================  ==============================
feedback capacitance Cf in phi2        Cfa + Cfb                   Cfa
parked on vcm in phi2, beside Cs       none                        Cfb
noise gain NG (output offset / Vos)    1 + Cs/(Cfa + Cfb)          1 + (Cs + Cfb)/Cfa
offset factor NG/G                     1.25 with 16, 2 and 2 Cu    1.25 with 16, 2 and 2 Cu
beta                                   read from the ac deck       read from the ac deck
op-amp tail and load                   plain                       with the g8 tail and load units
=====================================  ==========================  ==============================

The offset factor is 1.25 in both gains because fb follows out through the reset, so both halves
are shorted while the op-amp's offset is stored on inn. In gain 8 Cfb then sits between inn and vcm
like Cs, and the noise gain doubles along with the signal gain. The bench computes the factor from
the measured capacitors rather than assuming it, so a network whose groups are off their ratios
shows it. For example, Cs = 3 pF with Cfa = 0.5 pF and Cfb = 0.3 pF gives 1.19 in gain 4 and 0.95
in gain 8. The stage bench divides by the setting's gain and takes 1.25 as it stands.
The bench prints ``gain_setting``, ``feedback_pf`` and ``offset_factor`` beside its figures, so a
run's log shows which setting it modelled.

With chop = 1 (``SIGNOFF_CHOP``) the bench holds the op-amp in chopper state B in every deck of its
own, the ac deck, the DC points, the noise deck and the settle deck, and prints
``chop_setting = 1``. The model's agreement in state B is the row model_agreement_chop. The
two-state mean does not depend on the state the bench holds, since it is built from the terms
that do not flip.

Results
-------

The figures below come from the CI run of 2026-12-23 (``bash .ci/run`` on a fresh clone), whose
results table is in the datasheet. They are the model's, on parameters from the extracted op-amp,
DAC and network and the schematic bias, phases and read gate, beside the transistors' figures of
the same run. A loop that the fit ran on one pole (the far-pole rule below) shows no second pole
and zero, and a loop with no doublet inside its band shows none.

Gain 4:

==========================================  ===========  ===========  ===========  ===========
Figure                                      tt           slow         fast         slow_cold
==========================================  ===========  ===========  ===========  ===========
loop T0                                     1358         888          1626         1933
first pole p1 (Hz)                          483          532          542          362
second pole p2 (MHz)                        6.42         7.23         8.57         none
zero (MHz, negative: right half)           72.6         -200.9       -129.8       none
doublet pole, zero (MHz)                    0.80, 0.83   0.75, 0.77   0.48, 0.48   none
beta                                        0.1967       0.1971       0.1966       0.1968
feedback capacitance (pF)                   0.801        0.881        0.721        0.880
slew rate (V/us)                            1.73         1.55         1.98         1.52
1% settling, model (us)                     0.989        1.412        0.729        1.050
1% settling, transistors (us)               0.975        1.416        0.701        1.132
model against transistors (%)               1.5          0.3          3.9          7.2
0.1% settling, model (us)                   1.42         2.07         1.00         1.57
0.1% settling, transistors (us)             1.40         2.06         0.99         1.70
0.1% model against transistors (%)          1.5          0.4          0.2          7.5
static gain error (%)                       0.098        0.155        0.086        0.057
LSB (mV)                                    0.494        0.629        0.415        0.421
rounding shift (mV)                         0.473        0.597        0.399        0.404
read gate threshold (V)                     0.615        0.559        0.686        0.527
decision level v* (mV)                      0.282        0.339        0.273        0.153
offset before trim, sd (mV)                 2.04         1.92         2.08         2.28
residual offset, sd (mV)                    0.143        0.180        0.118        0.118
residual offset, worst (mV)                 0.372        0.423        0.316        0.255
injection, input-referred (mV)              0.042        0.023        0.066        0.024
first stage's gain (dB)                     35.0         34.1         35.2         36.9
two-state mean, sd (uV)                     23           26           22           21
two-state mean, worst (uV)                  83           96           84           90
sampled noise, estimate (uV rms)            108          123          99           95
==========================================  ===========  ===========  ===========  ===========

Gain 8:

==========================================  ===========  ===========  ===========  ===========
Figure                                      tt           slow         fast         slow_cold
==========================================  ===========  ===========  ===========  ===========
loop T0                                     613          406          731          889
first pole p1 (Hz)                          690          757          771          494
second pole p2 (MHz)                        18.11        none         30.27        3.34
zero (MHz, negative: right half)           -46.7        none         -26.7        1.5
doublet pole, zero (MHz)                    0.50, 0.50   0.21, 0.21   0.40, 0.41   1.13, 1.47
beta                                        0.0986       0.0988       0.0986       0.0986
feedback capacitance (pF)                   0.400        0.440        0.361        0.440
slew rate (V/us)                            1.93         1.73         2.21         1.69
1% settling, model (us)                     1.652        2.350        1.229        1.744
1% settling, transistors (us)               1.681        2.363        1.248        1.818
model against transistors (%)               1.7          0.6          1.5          4.0
0.1% settling, model (us)                   2.43         3.44         1.76         2.64
0.1% settling, transistors (us)             2.53         3.49         1.84         2.78
0.1% model against transistors (%)          3.8          1.5          4.0          5.0
static gain error (%)                       0.217        0.338        0.190        0.123
LSB (mV)                                    0.381        0.481        0.323        0.327
rounding shift (mV)                         0.366        0.457        0.311        0.315
read gate threshold (V)                     0.615        0.559        0.686        0.527
decision level v* (mV)                      0.230        0.274        0.225        0.125
offset before trim, sd (mV)                 1.95         1.83         2.00         2.17
residual offset, sd (mV)                    0.110        0.140        0.096        0.094
residual offset, worst (mV)                 0.282        0.383        0.299        0.236
injection, input-referred (mV)              0.038        0.021        0.062        0.023
first stage's gain (dB)                     34.1         33.2         34.3         36.0
two-state mean, sd (uV)                     24           26           23           21
two-state mean, worst (uV)                  136          168          118          133
sampled noise, estimate (uV rms)            90           101          82           81
==========================================  ===========  ===========  ===========  ===========

Chopper state B, gain 4, the settling and the chopped figures (the search runs in state A, since
chs stays low until done, so the search rows of state B are not the product's and are left out):

==========================================  ===========  ===========  ===========  ===========
Figure                                      tt           slow         fast         slow_cold
==========================================  ===========  ===========  ===========  ===========
loop T0                                     482          427          476          575
first pole p1 (Hz)                          1357         1104         1845         1190
second pole p2 (MHz)                        6.13         6.82         8.06         2.73
zero (MHz, negative: right half)           55.3         632.9        -261.5       2.0
doublet pole, zero (MHz)                    1.04, 1.08   0.90, 0.94   0.74, 0.76   none
beta                                        0.1295       0.1499       0.1064       0.1343
slew rate (V/us)                            1.70         1.53         1.93         1.49
1% settling, model (us)                     0.989        1.410        0.728        1.141
1% settling, transistors (us)               0.964        1.404        0.691        1.126
model against transistors (%)               2.7          0.4          5.3          1.3
0.1% settling, model (us)                   1.44         2.08         1.03         1.74
0.1% settling, transistors (us)             1.38         2.04         0.98         1.69
0.1% model against transistors (%)          4.5          1.8          5.2          2.9
first stage's gain (dB)                     35.0         34.1         35.2         36.9
two-state mean, sd (uV)                     23           26           22           21
two-state mean, worst (uV)                  83           96           84           90
==========================================  ===========  ===========  ===========  ===========

In gain 4 the model lies within 0.3 to 3.9% of the transistors at tt, slow and fast, at 1% and at
0.1%, and is 7.2% and 7.5% fast at slow_cold. Before the doublet was carried (CI run of 2026-12-22,
two poles and a zero) it lay 8.7 / 6.1 / 11.9 / 4.5% (tt / slow / fast / slow_cold) from the
transistors at 1% and 7 to 23% slow at 0.1% (design notes, "Model's settling in gain 4 and the bias
line's doublet"); the op-amp itself has changed since, with the chopper and then the wider load and
second stage. At slow_cold the second pole and the zero nearly cancel, and the fit runs on one pole
(design notes, "Far pole in the model's loop fit"). At slow and fast the fit places its zero in the
right half plane far above the crossover (130 to 200 MHz), where it stands for the excess phase of
the poles on gl and g6 rather than for the Miller zero, which Rz keeps in the left half plane. In
gain 8 the loop is a single pole for longer (the crossover falls with beta, well below the second
pole), and the model lies within 0.6 to 4.0% of the transistors at 1% and 1.5 to 5.0% at 0.1%. Beta
halves, as planned, and the static gain error grows 2.2 times, since the gain-8 units also lower A0
a little. A0 is the least open-loop gain over the output range, which is the gain at 0.3 V out at
every corner (70.26 dB at slow against 72.96 dB at 0.7 V out, gain 4). The LSB in gain 8 is 0.77 times that of gain 4, because the
tail's extra current raises gm1, and the residual offset narrows with it. The read gate's
threshold does not depend on the gain.

In state B the model lies within 0.4 to 5.3% of the transistors at 1% (model_agreement_chop) and
1.8 to 5.2% at 0.1%. Its fit there reads a loop gain T0 0.29 to 0.48 times that of state A and a beta of
0.11 to 0.15 against 0.197, while the ac bench's DC gain and phase margins in state B are within
0.02 dB and 1.5 degrees of state A's; this run does not explain the fit's reading, and the settling
figures that the row compares do not depend on it beyond the percentages above.

The rounding shift is 0.95 to 0.96 LSB and the decision level 0.36 to 0.70 LSB in both gains, so a
trial keeps its bit while the offset at its code is above -0.36 to -0.70 LSB, close to the half LSB
at which a search rounds.

Noise terms at tt, in uV rms referred to the input: sampling 36.0, reset 40.9, amplifier 91.7, next
stage 16.1, in all 107.8 in gain 4, and 36.0, 40.8, 71.2 and 8.0, in all 90.0, in gain 8. The
amplifier's share is the op-amp's 73 nV/rtHz (at 100 kHz) through the closed loop's bandwidth,
times the noise gain over the stage's gain (5/4 and 10/8). The reset term takes Cs + Cfa + Cfb.
Cs's top plate is parked on vcm during the reset rather than joined to inn, so inn holds the reset
noise on less than that, and the term may be understated. The estimate does not resolve this.

Model against the transistor samples
------------------------------------

The trim bench's ten transistor samples at each corner use the kit's own mismatch draw, and the
model's thousand samples the same coefficients over the same areas with its own seed. In gain 4 in
the CI run above:

=========  ==========================================  ==========================================
Corner     transistors, 10 samples (mV)                model, 1000 samples (mV)
=========  ==========================================  ==========================================
tt         before sd 2.24, after sd 0.158,             before sd 2.04, after sd 0.143,
           after -0.225 to 0.242                       after worst 0.372
slow       before sd 2.17, after sd 0.183,             before sd 1.92, after sd 0.180,
           after -0.236 to 0.222                       after worst 0.423
fast       before sd 2.26, after sd 0.144,             before sd 2.08, after sd 0.118,
           after -0.172 to 0.206                       after worst 0.316
slow_cold  before sd 2.46, after sd 0.144,             before sd 2.28, after sd 0.118,
           after -0.215 to 0.190                       after worst 0.255
=========  ==========================================  ==========================================

Before trim the ten samples spread 1.08 to 1.13 times as much as the model, which ten
samples can neither confirm nor rule out (below). After the search the two agree.

Ten samples give a standard deviation only to about 25% (the 95% interval spans 0.69 to 1.83 times
the figure found) and a mean to about 0.6 standard deviations, so the table can show a gross
disagreement and no finer one. The ten samples are also the same draws at every corner, so the
four corners are not four independent checks. An earlier op-amp, with a one-device 5 um2 pair and
a smaller load, gave 2.7 to 2.8 mV before trim over the same ten draws against the model's 2.0 to
2.15 mV, and the notes then concluded that the transistors spread more than the model. Much of that
came from one draw near 4 sigma, and ten samples could not carry the conclusion.

A hundred samples tell more. The record below is of the op-amp before the chopper and before its
load's top device was narrowed from W/L = 0.5 to 0.45, and has not been rerun on today's op-amp. ``make offsetspread`` runs the trim bench on 100 transistor samples at
tt in gain 4 through ``signoff sim ... --samples 100 --seed 0``, which is the sign-off's own draw, so
its first ten samples are the ten above (their offsets before trim match the CI run's to the last
digit). It writes ``build/offsetspread/record.txt`` with the date, the command, the seed and the
number of samples, the mean and standard deviation of the offset before trim with the 95% interval
of that standard deviation (from the chi-square law), the least and greatest offset before and
after the search, and the standard deviation after. A sample that fails is listed in the record,
and the target then fails. Each sample is one trim run of about 30 s of CPU at tt. The record of
the run on the netlists of the CI run above:

=======================================  ==========================================================
Record                                   Value
=======================================  ==========================================================
date                                     2026-12-22 22:40 UTC
command                                  ``signoff sim signoff/baytrim.toml trim --corner tt
                                         --samples 100 --seed 0 --at gain=4 -j 2``
seed                                     0 (ngspice seeds 1 to 100)
netlists                                 extracted op-amp, DAC and network, schematic bias, phases
                                         and read gate
failed samples                           0 of 100
offset before trim                       mean 0.256 mV, sd 2.309 mV (95% interval 2.027 to
                                         2.682 mV), -4.339 to +6.165 mV
offset after the search                  sd 0.135 mV, -0.239 to +0.278 mV
=======================================  ==========================================================

On that op-amp the model's 2.10 mV before trim lay inside the interval of the hundred samples, so
the two agreed within what a hundred samples can tell, although the transistors may spread up to
10% more (the point estimate is 2.31 mV). After the search the hundred samples spread by 0.135 mV against the
model's 0.144 mV, and every one lies within 0.28 mV of zero against the model's worst of 0.336 mV
over a thousand. The model leaves out the second stage, the tail, the bias copies and the DAC's
cascodes and switches, and treats each self-cascode as two linear current sources, which a triode
bottom device is only for small errors. None of this moves the residual, which the search sets
from the LSB, the rounding shift and the decision level, and the trim range covers the largest
sample either way (12.9 mV at the least in gain 4 and 10.0 mV in gain 8).

Planted fault
-------------

The second circuit fault (``tests/faults/nulling_resistor_left_out.patch``) leaves out the
nulling resistor, in the schematic and in the layout that follows it. The sign-off catches it by
the reset loop's phase margin. It also moves the model's zero. On a patched copy, with the op-amp
redrawn and extracted, ``signoff sim signoff/baytrim.toml ac`` and ``model`` at tt in gain 4
(2026-12-22) gave the zero at 9.01 MHz in the right half plane instead of 22.2 MHz in the left,
the model's 1% settling time 0.825 us instead of 0.951 us and the transistors' 0.698 us instead
of 0.875 us, so the model's error grows from 8.7 to 18.2% and would fail model_agreement too. The
reset loop's phase margin falls from 72.0 to 38.4 degrees. The figures without the fault are those
of the CI run above. The other corners and gain 8 were not run with the fault outside the
sign-off.

Tests
-----

``tests/test_model.py`` checks each equation on a case with a known answer: a one-pole loop
settles to 1% in ln(100) closed-loop time constants and to 0.1% in ln(1000), a slewing step adds
its slewed part, the gain error of A0 = 1000 and beta = 0.25 is 1/251, a search with the half-LSB
rounding shift leaves at most half an LSB and one without it truncates to at most one LSB, and the
decision level of a known wait matches its closed form. The network's noise gain is 5 and 10 with
16, 2 and 2 units and the offset factor 1.25 in both gains, a network with unequal halves gives its
own factors (and swapped halves other ones), and the noise of gain 8 is referred through 8.
Missing or garbled parameters, a missing kit coefficient, a loop gain with a value that is not
finite, a negative noise density and a gain that the network does not have must each fail.

``tests/test_model_doublet.py`` checks the step of a loop with a pole and zero pair against its
closed form, that a cancelled pair changes nothing, that the fit finds a known doublet and the
settling it gives, that a loop without one settles as the loop, and that the doublet moves the
settling time by more than the fit's tolerance.

``tests/test_model_bench.py`` finds Cs, Cfa and Cfb by their plates in the schematic and in an
extracted network with the extractor's names, plates in either order and dummies, reads a known
injection from an analytic record in both gains, and checks that the points and noise decks take
the setting's g8 and g8b levels. A network without one of the groups, and a noise deck whose
op-amp can't be set, must fail.
