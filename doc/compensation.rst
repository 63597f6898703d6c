Compensation
============

The op-amp is a Miller two-stage amplifier with a cap_cmim Miller capacitor Cc and
an rppd nulling resistor Rz in series from the second stage's gate node (g6) to the
output. g6 is the first stage's output node b in chopper state A and node a in state B, through
the output-tap switch. Both are parameters of the ``opamp`` subcircuit, and the defaults are the
chosen tuning. One Cc serves both gain settings:

=========  ========  ==============================================================
Parameter  Value     Device
=========  ========  ==============================================================
cc         1.1 pF    cap_cmim, 27.08 um square
rz         35 kohm   rppd, 1 um wide, four legs of 32.70 um with three bends (b=3)
=========  ========  ==============================================================

We size the stage for bandwidth first and then pick Cc for minimum settling time. A
second-order loop settles fastest when the first peak of its step just reaches the
edge of the error band and never leaves it (Walling, Shekhar and Allstot, "Wideband
CMOS Amplifier Design: Time-Domain Considerations", Section II). For the 0.1% band of
the 0.4 V step the first peak may reach 0.4 mV.

The sweeps below were run on the op-amp before its load and second stage were widened for the gain
at 0.3 V out (design notes, "Open-loop gain at the 0.3 V reset level"). That change put more gate
capacitance on gl and g6 and raised gm6, so the loop is now more damped: in the CI run of
2026-12-23 the tuned step comes to within about 0.01% of its final value from below at fast and
nowhere reaches the band's edge, and the reset loop keeps 60.3 degrees at the crossings. Cc is
therefore no longer the least that keeps the first peak in the band. The sweeps have not been rerun.

Rz must stay above 1/gm6 at every corner and crossing, so that the right-half-plane zero of
the Miller capacitor stays in the left half-plane. The zero takes its control voltage at M6's
gate, so the tap switch's resistance, which sits between node b (or a) and g6, does not count
toward it. On the op-amp of the sweeps below, the composite transconductance of the second
stage (xm6 over xm6b, the ac bench's operating point on the schematic, 2026-12-23) was 34.4 uS at
slow and at ss_rc_bcs and 35.7 uS at ff_hot_low, so 1/gm6 was 27.9 to 29.1 kohm when hot, while the
rppd reads 0.91 times its value with bcs passives at 125 C. The 25 kohm of the first tuning was
therefore below 1/gm6 at the hot bcs crossings, and 35 kohm kept about 14% over it. The wider
second stage of today's op-amp has about 48 uS when hot (1/gm6 about 21 kohm, from the devices' gm
and gds at the operating point of an op-amp deck on the schematic at slow, ss at 1.32 V and ff at
1.08 V, all at 125 C), so 35 kohm keeps about 50% over it.

The two gains load the loop differently. In gain 4 the feedback factor is about 0.195
and the output carries the whole 0.8 pF of Cf, so the amplifying loop crosses over
closest to the second pole and is the least damped. In gain 8 the feedback factor halves
to about 0.098, and g8 switches in the three extra tail copies and the extra load units,
so the first stage runs at 1.5 times its current. Its amplifying loop crosses over about
a quarter lower, which makes it slower and better damped. The unity-gain reset loop sees
the full first-stage transconductance in both gains, so it has the least margin in gain 8.
As a result gain 4 sets the first peak and gain 8 sets the settling time and the reset
margin.

How the tuning is found
-----------------------

The sweep runs the settle testbench (``benches/settle.sp``) and the ac testbench
(``benches/ac.sp``) once for every Cc, Rz, corner and gain setting, on the schematic. It
measures every amplifying phase that carries the 0.3 V to 0.7 V step and reads the
held output's drift from the phases without a step. From the ac testbench (Middlebrook's
double injection) it takes the phase margin of the amplifying loop and of the reset loop,
and the damping of the amplifying loop, 1/(2|H|) where the closed loop H = T/(1 + T)
reaches -90 degrees. It is run from the project root::

    make compsweep

which runs ``python3 benches/compsweep.py`` over Cc = 0.9, 1, 1.1, 1.2, 1.3, 1.5, 1.8 and
2.2 pF at Rz = 25 kohm, in gains 4 and 8, at the four corners of the specification and
at the crossings of its ranges in ``benches/crossings.toml`` (seven when the sweep below was run; the file
holds sixteen today):

===========  =======  ======  =====  ==============
Crossing     Process  Supply  Temp   R and C
===========  =======  ======  =====  ==============
ff_hot_low   ff       1.08 V  125 C  bcs
ss_rc_bcs    ss       1.08 V  125 C  bcs
ff_rc_wcs    ff       1.32 V  -40 C  wcs
sf_hot_low   sf       1.08 V  125 C  wcs
sf_cold_low  sf       1.08 V  -40 C  wcs
fs_hot_low   fs       1.08 V  125 C  wcs
fs_cold_low  fs       1.08 V  -40 C  wcs
===========  =======  ======  =====  ==============

The results go to ``build/compsweep`` (a table in ``compsweep.csv`` and the runs).
``--cc``, ``--rz``, ``--corners``, ``--gains`` and ``--jobs`` change the grid and the
number of simulations at once. A point whose simulation or measurement fails is listed
with its error and never counts toward a tuning.

Settling times and drift come from the settling measurement of the ``baytrim`` package.
The first peak and the final value are both taken up to 50 ns before phi2 falls, so that
the switches' kick at the clock edge is not counted as overshoot. The minimum-settling
tuning is the least Cc whose first peak stays inside the band at every corner, crossing
and gain, where it also keeps these bounds:

==================  ======================================  ===========
Figure              Rows                                    Bound
==================  ======================================  ===========
0.1% settling time  settle_time, settle_time_gain8          at most 4 us
amplifying margin   stability_amplify(_gain8)               at least 60 deg
reset margin        stability_reset(_gain8)                 at least 45 deg
held drift          held_drift(_gain8)                      at most 0.1 mV
==================  ======================================  ===========

A step counts as monotonic when its first peak stays below 0.02% of the step (80 uV), a
fifth of the band. The monotonic tuning is the least Cc that does so everywhere. It is
only the reference for the settling-time reduction, so the bounds are not applied to it.

Results
-------

These figures come from schematic simulation (run of 2026-12-22 on the circuits and testbenches
of 84348e4, 176 points in 73 minutes at three simulations at once, none failed)::

    python3 benches/compsweep.py --jobs 3

Each Cc's worst figures over the 22 places (11 corners and crossings, two gains) are:

====  ==========  ==============  ===========  =======  ==========  =====================  ========
Cc    First peak  at              Settle 0.1%  at       PM amplify  PM reset               Drift
====  ==========  ==============  ===========  =======  ==========  =====================  ========
0.9p  0.338%      ff_hot_low, 4   2.69 us      slow, 8  76.0 deg    55.1 deg, ss_rc_bcs 8  0.066 mV
1p    0.157%      ff_hot_low, 4   3.02 us      slow, 8  77.2 deg    57.5 deg, ss_rc_bcs 8  0.053 mV
1.1p  0.081%      ff_hot_low, 4   3.34 us      slow, 8  78.3 deg    59.5 deg, ss_rc_bcs 8  0.080 mV
1.2p  0.042%      ff_hot_low, 4   3.62 us      slow, 8  79.2 deg    61.2 deg, ss_rc_bcs 8  0.110 mV
1.3p  0.022%      ff_hot_low, 4   3.87 us      slow, 8  79.9 deg    62.7 deg, ss_rc_bcs 8  0.141 mV
1.5p  0.006%      ff_hot_low, 4   4.24 us      slow, 8  81.1 deg    65.0 deg, ss_rc_bcs 8  0.204 mV
1.8p  0.001%      ff_hot_low, 4   4.51 us      slow, 8  82.4 deg    67.6 deg, ss_rc_bcs 8  0.294 mV
2.2p  0.000%      fast, 4         4.64 us      slow, 8  83.6 deg    69.9 deg, ss_rc_bcs 8  0.463 mV
====  ==========  ==============  ===========  =======  ==========  =====================  ========

1.1 pF is the least Cc that keeps the first peak inside the band everywhere (0.081% of the
step at ff_hot_low in gain 4, where 1 pF gives 0.157%), and it keeps every bound, so it
is the chosen tuning, as before the gain-8 circuits. Its worst settling time is 3.34 us,
in gain 8 at slow. The same amplifier tuned for a monotonic step needs 1.5 pF (0.006% at
ff_hot_low in gain 4, where 1.3 pF gives 0.022%), and its worst settling time is 4.24 us,
also in gain 8 at slow. Between the worst places the reduction is 4.24 / 3.34 = 1.27.

Every place at the chosen Cc, with the monotonic tuning's settling time beside it (a first
peak of 0.0000% means that the step never crossed its final value):

===========  ====  ==========  ===========  =========  ========  =======  ======  ========  ==========  =========
Corner       Gain  First peak  Settle 0.1%  Settle 1%  Drift     Damping  PM amp  PM reset  Monotonic   Reduction
===========  ====  ==========  ===========  =========  ========  =======  ======  ========  ==========  =========
tt           4     0.0116%     1.23 us      0.90 us    0.009 mV  1.43     82.0    79.3      1.94 us     1.58
tt           8     0.0000%     2.36 us      1.61 us    0.022 mV  2.10     86.0    78.8      3.30 us     1.40
slow         4     0.0000%     1.83 us      1.31 us    0.010 mV  1.54     82.8    72.2      2.78 us     1.52
slow         8     0.0000%     3.34 us      2.27 us    0.080 mV  2.29     86.7    69.4      4.24 us     1.27
fast         4     0.0293%     0.88 us      0.66 us    0.005 mV  1.40     82.0    82.1      1.42 us     1.61
fast         8     0.0032%     1.73 us      1.19 us    0.031 mV  2.06     86.0    82.6      2.46 us     1.42
slow_cold    4     0.0000%     1.57 us      1.06 us    0.016 mV  4.69     91.8    90.3      2.21 us     1.41
slow_cold    8     0.0000%     2.61 us      1.74 us    0.041 mV  6.69     92.5    92.6      3.49 us     1.34
ff_hot_low   4     0.0808%     1.13 us      0.90 us    0.028 mV  1.11     78.3    64.6      1.89 us     1.68
ff_hot_low   8     0.0065%     2.35 us      1.66 us    0.019 mV  1.56     83.7    59.8      3.37 us     1.43
ss_rc_bcs    4     0.0236%     1.35 us      1.02 us    0.023 mV  1.31     80.9    64.5      2.15 us     1.59
ss_rc_bcs    8     0.0000%     2.67 us      1.82 us    0.019 mV  1.90     85.5    59.5      3.67 us     1.37
ff_rc_wcs    4     0.0046%     1.20 us      0.85 us    0.005 mV  1.77     84.3    92.6      1.85 us     1.54
ff_rc_wcs    8     0.0010%     2.20 us      1.49 us    0.035 mV  2.78     87.4    95.5      3.08 us     1.40
sf_hot_low   4     0.0068%     1.73 us      1.27 us    0.005 mV  1.41     81.8    72.0      2.68 us     1.55
sf_hot_low   8     0.0000%     3.20 us      2.19 us    0.021 mV  2.04     86.0    69.1      4.17 us     1.30
sf_cold_low  4     0.0000%     1.47 us      1.02 us    0.007 mV  4.01     89.6    90.1      2.11 us     1.43
sf_cold_low  8     0.0000%     2.48 us      1.67 us    0.047 mV  6.22     91.0    92.4      3.36 us     1.36
fs_hot_low   4     0.0071%     1.65 us      1.22 us    0.015 mV  1.31     80.8    73.4      2.61 us     1.58
fs_hot_low   8     0.0000%     3.17 us      2.16 us    0.066 mV  1.87     85.3    70.9      4.15 us     1.31
fs_cold_low  4     0.0000%     1.37 us      0.95 us    0.016 mV  3.45     87.1    91.2      2.03 us     1.48
fs_cold_low  8     0.0000%     2.42 us      1.62 us    0.001 mV  9.00     89.3    93.7      3.31 us     1.37
===========  ====  ==========  ===========  =========  ========  =======  ======  ========  ==========  =========

Corner by corner the reduction is 1.41 to 1.68 in gain 4 and 1.27 to 1.43 in gain 8. The
settle testbench reports both tunings at every corner (``settle_mono_us`` and
``settle_ratio``, the monotonic tuning from the Miller capacitor resized in a copy of the
op-amp's netlist), so sign-off keeps this comparison current. Note that the monotonic
tuning misses 4 us in gain 8 at slow, sf_hot_low and fs_hot_low (4.24, 4.17 and 4.15 us),
so the minimum-settling tuning is what keeps gain 8 inside its row there.

Cc is bounded from above as well. In gain 8 the output moves by about 1 mV when the
amplifying phase starts without an input step, because the offset's gain changes between
the reset and the amplifying phase. The drift figure, read from 1.5 us into the phase,
still sees the tail of that small step, and the tail grows with Cc. At slow the figure is
0.025 mV at 0.9 pF, 0.080 mV at 1.1 pF and 0.110 mV at 1.2 pF, so from 1.2 pF on the
held-drift bound fails in gain 8, and at 1.5 pF it fails at six of the eleven gain-8
places. In gain 4 the figure stays under 0.03 mV at every place at the chosen Cc. The settling time in
gain 8 at slow reaches 4 us between 1.3 and 1.5 pF.

The damping moves with Cc at every place. At the chosen Cc it is least at ff_hot_low in
gain 4 (1.11), where the first peak is highest. It is 3.5 to 9 at slow_cold, sf_cold_low and fs_cold_low, where the
second pole lies far above the crossover and the loop is close to an integrator over its
band. The first peak of the 0.4 V step does not follow the small-signal damping alone:
the damping is about 1 or more at every point of the grid (least 1.005, at 0.9 pF and
ff_hot_low in gain 4), where a two-pole loop without a zero would not overshoot, and yet
the step overshoots at small Cc. The loop's left-half-plane zero and slewing can both lift
the first peak, and the sweep does not separate the two.

Nulling resistor
----------------

Before the chopper, a shorter run at the chosen Cc took Rz from 15 to 35 kohm at the
three places that bind (ff_hot_low, slow and ss_rc_bcs, both gains), and a second run
took 1 pF with 30 and 35 kohm at the same places::

    python3 benches/compsweep.py --cc 1.1p --rz 15k,20k,30k,35k --corners ff_hot_low,slow,ss_rc_bcs --jobs 3
    python3 benches/compsweep.py --cc 1p --rz 30k,35k --corners ff_hot_low,slow,ss_rc_bcs --jobs 3

=====  =======  ==========================  ===========  =======================
Cc     Rz       First peak (ff_hot_low, 4)  Settle 0.1%  Least PM reset
=====  =======  ==========================  ===========  =======================
1.1p   15 k     0.122%                      3.26 us      47.4 deg, ff_hot_low 8
1.1p   20 k     0.099%                      3.30 us      53.8 deg, ff_hot_low 8
1.1p   25 k     0.081%                      3.34 us      59.5 deg, ss_rc_bcs 8
1.1p   30 k     0.066%                      3.38 us      64.9 deg, ss_rc_bcs 8
1.1p   35 k     0.054%                      3.42 us      70.0 deg, ss_rc_bcs 8
1p     30 k     0.129%                      3.06 us      62.8 deg, ss_rc_bcs 8
1p     35 k     0.106%                      3.10 us      67.8 deg, ss_rc_bcs 8
=====  =======  ==========================  ===========  =======================

A lower Rz leaves the band (15 kohm) or sits on its edge (20 kohm) and costs reset margin.
A higher Rz lowers the first peak and adds reset margin, but slows the settling by about
1% for each 5 kohm, and it does not let Cc come down to 1 pF, whose first peak stays
outside the band even at 35 kohm. So that sweep gave no reason to move Rz. It judged Rz by the step and the margins
alone, and the check of Rz against 1/gm6 above moved it to 35 kohm.

With the chopper
----------------

The chopper puts a switch between each first-stage node and g6 (the output tap) and between
each node and the load's gate line. Both are sized so that their poles lie well above the reset
loop's crossover (118 and 74 MHz at slow_cold in gain 8, where the gate drive is least, from the
switch's resistance and the gate capacitance on gl and g6 at the operating point, against a
crossover of 8.1 MHz on today's op-amp; the tap's figure is 9 times the crossover by this estimate,
which leaves out the wiring and counts every gate capacitance in full). The sweep was run again with the switches in, in both chopper
states and both gains, at the four corners and the seven crossings, on the schematic
(2026-12-23, 132 points, one of which failed to run: fs_cold_low, gain 4, state B at 30 kohm,
'timestep too small')::

    python3 benches/compsweep.py --cc 1.1p --rz 25k,30k,35k --jobs 2
    python3 benches/compsweep.py --cc 1p --rz 35k --corners ff_hot_low --jobs 2

=====  =======  ============================  =================  ======================  =============================
Cc     Rz       First peak                    Settle 0.1%        Least PM reset          Held drift
=====  =======  ============================  =================  ======================  =============================
1.1p   25 k     0.085%, ff_hot_low 4 B        3.34 us, slow 8 A  58.1 deg, ss_rc_bcs 8 B  0.175 mV, slow 8 B
1.1p   30 k     0.069%, ff_hot_low 4 B        3.38 us, slow 8 A  63.6 deg, ss_rc_bcs 8 B  0.178 mV, slow 8 B
1.1p   35 k     0.056%, ff_hot_low 4 B        3.42 us, slow 8 A  68.7 deg, ss_rc_bcs 8 B  0.182 mV, slow 8 B
1p     35 k     0.113%, ff_hot_low 4 B        1.44 us            70.5 deg                 0.028 mV
=====  =======  ============================  =================  ======================  =============================

The two states settle within 0.5% of each other and their margins agree within 0.1 degree at
every place, since the switches are the same in both states. At 1 pF the first peak leaves the
band at ff_hot_low in gain 4 even at 35 kohm, so Cc stays at 1.1 pF. With Rz at 35 kohm the
first peak is 0.056% at its highest and the least reset margin 68.7 degrees.

No point of the grid keeps the held drift under 0.1 mV in gain 8 in state B: 0.175 to 0.182 mV at
slow, 0.137 to 0.145 mV at fs_hot_low and 0.111 to 0.115 mV at ss_rc_bcs, against 0.067 mV in
state A at slow. The figure holds the tail of the small step that the output makes from the reset
level in gain 8 (nine times the op-amp's offset, which the settle bench leaves at mid code) as
well as the leakage. In state A the leakage pulls against that tail at slow, and in state B, where
the offset has changed sign, with it. The loop of gain 8 is overdamped and settles this tail
slowly, and Rz barely moves it. The project's row held_drift_chop stays open for this reason
(the sign-off's pending list).

This sweep ran before the load's top device went from W/L = 0.5 to 0.45 and the second stage's
top from 2.4 to 2.07 um (design notes, "Load margin at ff, 1.08 V, 125 C after the second stage's
balance"), and was not rerun after it. The smaller gate on g6 raised the reset margin: in the CI
run of 2026-12-23 on the extracted op-amp it is 69.3 to 89.4 degrees at the four corners in both
gains and states, and ``make crossings`` of the same day gives 55.4 degrees at its least (ss,
1.08 V, 125 C, bcs, gain 8, state B).

What was not run
----------------

The sweep runs on the schematic only, with no mismatch. The extracted op-amp is judged by
the sign-off's own settle and ac testbenches at the four corners, which print the same
figures. The Rz runs cover three places, not every corner and crossing. Saturation
margins and DC gain are not part of the sweep, since Cc and Rz do not move the operating
point. They are held by the ac testbench and the crossings. The chopper sweep ran on the
schematic of the op-amp as it stands, before its layout was redrawn.
