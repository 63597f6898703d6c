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
open-loop gain A0                         ac deck, op-amp open loop at 0.7 V out, 1 Hz
gm and current of every matched device    ac deck, operating point of the open-loop copy
tail and second-stage currents            ac deck, operating point
offset at codes 0, 32 and 63              DC points of op-amp and DAC in unity gain, cal low
rounding shift                            DC point at code 32 with cal high, less the one with cal low
read gate threshold                       DC sweep of the read gate's out input with cal high
Cs, Cfa, Cfb, Cc, next stage's 1 pF       the simulator's values of the netlist's cap_cmim at the corner, by their nets
input noise density                       noise bench (``.noise``), 1 kHz to 10 MHz
Pelgrom coefficients                      the kit's mismatch parameters (delvto and factuo)
device areas                              w l m of each device in the extracted netlist
K and the clock period                    the logic's d_cosim wrapper, and the 100 kHz of the phases
========================================  =========================================================

Settling
--------

The loop gain is fitted with two poles and a zero between 10 Hz and five times its crossover::

    T(s) = T0 (1 + s/wz) / ((1 + s/p1) (1 + s/p2))

The closed loop T/(1 + T) then has two poles s1 and s2, the roots of
(1 + s/p1)(1 + s/p2) + T0 (1 + s/wz) = 0, and its step response follows by partial fractions.
The output slews while the linear response would move faster than the slew rate

    SR = min(I5 / Cc, I7 / (Cc + CL)),   CL = C_next + Cf (1 - beta)

because the first stage can put at most its tail current I5 into Cc, and a rising output gets at
most the second-stage source's I7 for Cc and the load together. Cf is the feedback capacitance of
the setting (below), and I5 includes the gain-8 tail copies when g8 switches them in. With r the largest slope of the
linear unit step, the output slews until the part of the step left is SR/r, and the linear loop
settles the rest. The figure compared with the transistors is the 1% settling time of the 0.4 V
step.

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

Results
-------

The figures below come from ``signoff sim signoff/baytrim.toml model --corner CORNER --schematic``
at the four corners on 2026-12-22, which ran both gains, on the two-gain network and op-amp. Every
block, the op-amp included, came from its schematic in these runs, because the op-amp's layout was
being redrawn for its gain-8 units. They are the model's figures beside the transistors' from the
same runs.

Gain 4:

==========================================  =========  =========  =========  =========
Figure                                      tt         slow       fast       slow_cold
==========================================  =========  =========  =========  =========
loop T0                                     997        633        1221       1229
first pole p1 (Hz)                          664        748        731        563
second pole p2 (MHz)                        3.75       3.17       5.31       3.23
zero (MHz, left half plane)                 16.4       14.3       29.4       2.72
beta                                        0.1988     0.1991     0.1986     0.1989
feedback capacitance (pF)                   0.801      0.881      0.721      0.880
slew rate (V/us)                            1.74       1.55       1.98       1.52
1% settling, model (us)                     0.964      1.383      0.715      1.092
1% settling, transistors (us)               0.902      1.315      0.657      1.063
model against transistors (%)               7.0        5.2        8.8        2.8
0.1% settling, model (us)                   1.42       2.05       1.05       1.65
0.1% settling, transistors (us)             1.23       1.83       0.88       1.57
static gain error (%)                       0.100      0.157      0.081      0.081
LSB (mV)                                    0.495      0.631      0.416      0.422
rounding shift (mV)                         0.437      0.569      0.346      0.380
decision level v* (mV)                      0.220      0.259      0.203      0.149
offset before trim, sd (mV)                 2.10       2.02       2.14       2.22
residual offset, sd (mV)                    0.143      0.185      0.121      0.124
residual offset, worst (mV)                 0.380      0.375      0.414      0.234
injection, input-referred (mV)              0.043      0.029      0.059      0.026
sampled noise, estimate (uV rms)            105        118        96         92
==========================================  =========  =========  =========  =========

Gain 8:

==========================================  =========  =========  =========  =========
Figure                                      tt         slow       fast       slow_cold
==========================================  =========  =========  =========  =========
loop T0                                     452        295        550        582
first pole p1 (Hz)                          943        1041       1036       762
second pole p2 (MHz)                        3.82       3.52       5.32       5.07
zero (MHz, left half plane)                 9.30       9.23       14.0       3.29
beta                                        0.0994     0.0995     0.0993     0.0994
feedback capacitance (pF)                   0.400      0.440      0.361      0.440
slew rate (V/us)                            1.93       1.73       2.21       1.69
1% settling, model (us)                     1.618      2.267      1.210      1.714
1% settling, transistors (us)               1.605      2.271      1.191      1.744
model against transistors (%)               0.8        0.1        1.5        1.7
0.1% settling, model (us)                   2.41       3.38       1.80       2.58
0.1% settling, transistors (us)             2.36       3.34       1.73       2.61
static gain error (%)                       0.220      0.337      0.180      0.171
LSB (mV)                                    0.382      0.482      0.323      0.328
rounding shift (mV)                         0.338      0.436      0.270      0.296
decision level v* (mV)                      0.183      0.214      0.170      0.122
offset before trim, sd (mV)                 2.02       1.93       2.07       2.13
residual offset, sd (mV)                    0.109      0.138      0.096      0.096
residual offset, worst (mV)                 0.319      0.315      0.277      0.205
injection, input-referred (mV)              0.039      0.025      0.058      0.024
sampled noise, estimate (uV rms)            87         98         80         77
==========================================  =========  =========  =========  =========

In gain 4 the model is slower than the transistors at every corner, by 2.8 to 8.8% at 1% and 5 to
20% at 0.1%. In gain 8 the loop is a single pole for longer (the crossover falls with beta, well
below the second pole), and the model lies within 1.7% of the transistors at 1% and within -1 to
+4% at 0.1%, faster at slow and slow_cold and slower at tt and fast. Beta halves, as planned, and
the static gain error grows 2.1 to 2.2 times, since the gain-8 units also lower A0 a little. The
LSB in gain 8 is 0.77 times that of gain 4, because the tail's extra current raises gm1, and the
residual offset narrows with it. The fit's rms error in log T is 0.017 to 0.041 in both gains.

Noise terms at tt in gain 8, in uV rms referred to the input: sampling 36.0, reset 40.5, amplifier
68.3, next stage 8.0, in all 87.5 (gain 4: 36.0, 40.4, 88.2, 16.1, in all 104.7).

Single-gain stage
-----------------

The figures below come from the CI run of 2026-12-22 (``bash .ci/run`` on a fresh clone), whose
results table is in the datasheet, on the stage as it was before the second gain (Cu of 400 fF,
Cs = 4 Cu, Cf = Cu, and no gain-8 units). They are the model's, on parameters from the extracted
op-amp and DAC and the schematic bias block, network and read gate, beside the transistors'
figures of the same run.

==========================================  =========  =========  =========  =========
Figure                                      tt         slow       fast       slow_cold
==========================================  =========  =========  =========  =========
loop T0                                     1032       634        1269       1262
first pole p1 (Hz)                          719        830        794        621
second pole p2 (MHz)                        4.21       3.03       6.17       1.38
zero (MHz, left half plane)                 31.0       25.7       64.1       1.45
closed-loop poles (MHz)                     0.92 3.39  0.65 2.44  1.24 5.03  0.85 1.28
slew rate (V/us)                            1.96       1.76       2.24       1.72
1% settling, model (us)                     0.844      1.190      0.627      0.906
1% settling, transistors (us)               0.792      1.129      0.579      0.887
model against transistors (%)               6.7        5.4        8.1        2.1
0.1% settling, model (us)                   1.24       1.75       0.92       1.34
0.1% settling, transistors (us)             1.07       1.55       0.77       1.29
static gain error (%)                       0.099      0.160      0.080      0.081
LSB (mV)                                    0.436      0.559      0.363      0.367
rounding shift (mV)                         0.415      0.526      0.347      0.351
read gate threshold (V)                     0.615      0.559      0.686      0.527
decision level v* (mV)                      0.205      0.243      0.188      0.138
injection, input-referred (mV)              0.070      0.042      0.101      0.040
sampled noise, estimate (uV rms)            120        135        109        102
==========================================  =========  =========  =========  =========

The closed-loop poles are computed from the loop parameters that the run prints. The fit's rms
error in log T is 0.014 to 0.044 (1.4 to 4.4% in magnitude and phase) up to five
times the crossover. The linear step of 0.4 V would rise at 1.0 to 2.0 V/us at its fastest, under
the slew rate everywhere but at slow_cold, where it would reach 1.87 V/us against 1.72 V/us, so
there the model slews for about 20 ns. At slow_cold the second pole and the zero nearly
cancel, which is why the ac bench's damping figure there (5.7) stands apart. The model is slower
than the transistors at every corner, by 2 to 8%. At the 0.1% level, to which the model is not
held, it is 4 to 20% slower.

The rounding shift is 0.94 to 0.96 LSB and the decision level 0.37 to 0.52 LSB, so a trial keeps
its bit while the offset at its code is above -0.44 to -0.58 LSB, close to the half LSB at which a
search rounds.

Noise terms at tt, in uV rms referred to the input: sampling 50.8, reset 57.0, amplifier 90.9,
next stage 16.1, in all 119.8. The amplifier's share is the op-amp's 72 nV/rtHz (at 100 kHz)
through the closed loop's bandwidth of about 1 MHz, times the noise gain of 5 over the stage's
gain of 4.

Model against the transistor samples
------------------------------------

The trim bench's ten transistor samples at each corner use the kit's own mismatch draw, and the
model's thousand samples the same coefficients over the same areas with its own seed. The residual
offsets after the search agree in spread:

=========  =======================================  =======================================
Corner     transistors, 10 samples (mV)             model, 1000 samples (mV)
=========  =======================================  =======================================
tt         mean 0.020, sd 0.122, -0.158 to 0.226    mean 0.014, sd 0.126, -0.213 to 0.265
slow       mean 0.024, sd 0.136, -0.209 to 0.261    mean -0.004, sd 0.160, -0.287 to 0.321
fast       mean 0.030, sd 0.117, -0.137 to 0.209    mean 0.019, sd 0.105, -0.163 to 0.279
slow_cold  mean -0.016, sd 0.146, -0.208 to 0.151   mean -0.024, sd 0.106, -0.214 to 0.233
=========  =======================================  =======================================

They differ before trim. The transistor samples spread with a standard deviation of 2.67 to
2.82 mV about a mean of -2.1 to -2.5 mV, and the model's with 2.01 to 2.15 mV about -0.1 to
-0.4 mV (its pair 1.36 mV, its load 1.51 to 1.69 mV, its DAC 0.03 mV). Ten samples give a
standard deviation to about 25%, and a mean to 0.85 mV, so either difference alone could be
chance, but the ten samples are the same draws at every corner and all of them lean the same way.
The one sample at -7.8 to -8.5 mV carries much of it, a draw nearly 4 sigma out in the model. The model
leaves out the second stage, the tail, the bias copies and the DAC's cascodes and switches, and it
treats each self-cascode as two linear current sources, which a triode bottom device is only for
small errors. None of this moves the residual, which the search sets from the LSB, the rounding
shift and the decision level, and the trim range covers the largest sample either way (11.2 mV
at the least).

A hundred samples tell more. ``make offsetspread`` runs the trim bench on 100 transistor samples at
tt in gain 4 through ``signoff sim ... --samples 100 --seed 0``, which is the sign-off's own draw, so
its first ten samples are the ten above. It writes ``build/offsetspread/record.txt`` with the date,
the command, the seed and the number of samples, the mean and standard deviation of the offset
before trim with the 95% interval of that standard deviation (from the chi-square law), the least
and greatest offset before and after the search, and the standard deviation after. With 100
samples the interval spans 0.88 to 1.16 times the standard deviation found, against 0.69 to 1.83
times with ten, so a gap of 30% between model and transistors can be told from chance with the
record and not with the sign-off's ten samples. A sample that fails is listed in the record, and
the target then fails. Each sample is one trim run of about 30 s of CPU at tt.

Planted fault
-------------

The second circuit fault (``tests/faults/nulling_resistor_left_out.patch``) leaves out the
nulling resistor, in the schematic and in the layout that follows it. The sign-off catches it by
the reset loop's phase margin. It moves the model's zero, which was measured by hand with
``signoff sim signoff/baytrim.toml ac`` and ``model`` at tt on a patched copy: the zero goes from
31.0 MHz in the left half plane to 8.28 MHz in the right half plane, the model's 1% settling time
from 0.844 us to 0.716 us (the transistors' from 0.792 us to 0.630 us, so the model's error grows
from 6.7 to 13.6%), and the reset loop's phase margin from 77.5 to 38.1 degrees. The other
corners were not run with the fault by hand.

Tests
-----

``tests/test_model.py`` checks each equation on a case with a known answer: a one-pole loop
settles to 1% in ln(100) closed-loop time constants and to 0.1% in ln(1000), a slewing step adds
its slewed part, the gain error of A0 = 1000 and beta = 0.25 is 1/251, a search with the half-LSB
rounding shift leaves at most half an LSB and one without it truncates to at most one LSB, and the
decision level of a known wait is as computed by hand. The network's noise gain is 5 and 10 with
16, 2 and 2 units and the offset factor 1.25 in both gains, a network with unequal halves gives its
own factors (and swapped halves other ones), and the noise of gain 8 is referred through 8.
Missing or garbled parameters, a missing kit coefficient, a loop gain with a value that is not
finite, a negative noise density and a gain that the network does not have must each fail.

``tests/test_model_bench.py`` finds Cs, Cfa and Cfb by their plates in the schematic and in an
extracted network with the extractor's names, plates in either order and dummies, reads a known
injection from an analytic record in both gains, and checks that the points and noise decks take
the setting's g8 and g8b levels. A network without one of the groups, and a noise deck whose
op-amp can't be set, must fail.
