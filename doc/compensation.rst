Compensation
============

The op-amp is a Miller two-stage amplifier with a cap_cmim Miller capacitor Cc and
an rppd nulling resistor Rz in series from the first-stage output (trimb) to the
output. Both are parameters of the ``opamp`` subcircuit, and the defaults are the
chosen tuning:

=========  ========  ==============================================================
Parameter  Value     Device
=========  ========  ==============================================================
cc         1.1 pF    cap_cmim, 27.08 um square
rz         25 kohm   rppd, 1 um wide, four legs of 23.09 um with three bends (b=3)
=========  ========  ==============================================================

We size the stage for bandwidth first and then pick Cc for minimum settling time. A
second-order loop settles fastest when the first peak of its step just reaches the
edge of the error band and never leaves it (Walling, Shekhar and Allstot, "Wideband
CMOS Amplifier Design: Time-Domain Considerations", Section II). For the 0.1% band of
the 0.4 V step the first peak may reach 0.4 mV.

At tt Rz sits a little above 1/gm6, which moves the right-half-plane zero of the
Miller capacitor into the left half-plane. The transconductance of the second stage's
self-cascode (xm6 over xm6b) taken as one device is 47 uS at tt at the 4.77 uA that the
ac bench prints for xm7 on the extracted op-amp (an ngspice DC sweep of the two devices
alone at tt, drain at 0.7 V, a check made once and not kept in the repository), so 1/gm6
is 21 kohm there.

How the tuning is found
-----------------------

The sweep runs the settle testbench (``benches/settle.sp``) once for every Cc, Rz
and corner, on the schematic, and measures each amplifying phase that carries the
0.3 V to 0.7 V step. For each point it also runs the ac testbench's amplifying loop
(``benches/ac.sp``, Middlebrook's double injection) and prints the loop's phase margin
and its damping, 1/(2|H|) where the closed loop H = T/(1 + T) reaches -90 degrees. It is
run from the project root::

    make compsweep

which runs ``python3 benches/compsweep.py`` over Cc = 0.9, 1, 1.1, 1.2, 1.5 and 2.2 pF at
Rz = 25 kohm, at the four corners of the specification and at the crossing fast and hot
at low supply (ff_hot_low: ff, 1.08 V, 125 C), in ``build/compsweep``. ``--cc``,
``--rz``, ``--corners`` and ``--jobs`` change the grid and the number of simulations at
once.

Settling times come from the settling measurement of the ``baytrim`` package, on the
waveform that the testbench writes. The first peak and the final value are both taken
up to 50 ns before phi2 falls, so that the switches' kick at the clock edge is not
counted as overshoot. The minimum-settling tuning is the least Cc whose first peak stays
inside the band at every corner and at ff_hot_low. A step counts as monotonic when its
first peak stays below 0.02% of the step (80 uV), a fifth of the band.

Results
-------

These figures come from schematic simulation by ``make compsweep`` with its default
grid (run of 2026-12-22, 3 minutes on six cores). A first peak of 0.0000% means that the
step never crossed its final value.

======  ==========  ==========  ===========  =========  =======  ======
Cc      Corner      First peak  Settle 0.1%  Settle 1%  Damping  PM deg
======  ==========  ==========  ===========  =========  =======  ======
0.9p    tt             0.0814%     0.778 us   0.619 us    1.265    80.0
0.9p    slow           0.0482%     1.135 us   0.892 us    1.275    80.0
0.9p    fast           0.1232%     0.841 us   0.445 us    1.260    80.2
0.9p    slow_cold      0.0021%     1.007 us   0.720 us    5.549    88.5
0.9p    ff_hot_low     0.3067%     1.344 us   0.614 us    0.996    75.9
1p      tt             0.0315%     0.956 us   0.728 us    1.349    81.1
1p      slow           0.0110%     1.384 us   1.037 us    1.343    80.9
1p      fast           0.0613%     0.689 us   0.533 us    1.355    81.4
1p      slow_cold      0.0000%     1.179 us   0.823 us    5.944    89.0
1p      ff_hot_low     0.1581%     1.386 us   0.727 us    1.051    77.2
1.1p    tt             0.0110%     1.129 us   0.832 us    1.429    82.0
1.1p    slow           0.0000%     1.628 us   1.178 us    1.407    81.7
1.1p    fast           0.0320%     0.815 us   0.613 us    1.452    82.4
1.1p    slow_cold      0.0000%     1.342 us   0.923 us    6.250    89.4
1.1p    ff_hot_low     0.0845%     1.045 us   0.838 us    1.101    78.2
1.2p    tt             0.0036%     1.298 us   0.933 us    1.510    82.7
1.2p    slow           0.0000%     1.861 us   1.316 us    1.470    82.4
1.2p    fast           0.0179%     0.939 us   0.690 us    1.548    83.2
1.2p    slow_cold      0.0000%     1.497 us   1.021 us    6.488    89.7
1.2p    ff_hot_low     0.0460%     1.218 us   0.946 us    1.148    79.1
1.5p    tt             0.0007%     1.775 us   1.227 us    1.740    84.4
1.5p    slow           0.0000%     2.508 us   1.720 us    1.637    83.9
1.5p    fast           0.0073%     1.295 us   0.911 us    1.837    84.9
1.5p    slow_cold      0.0000%     1.940 us   1.307 us    6.963    90.5
1.5p    ff_hot_low     0.0122%     1.738 us   1.262 us    1.274    81.0
2.2p    tt             0.0000%     2.792 us   1.891 us    2.259    86.5
2.2p    slow          -0.0001%     3.788 us   2.619 us    1.959    85.8
2.2p    fast           0.0028%     2.063 us   1.409 us    2.585    87.2
2.2p    slow_cold      0.0000%     2.913 us   1.953 us    7.474    91.4
2.2p    ff_hot_low     0.0006%     2.856 us   1.975 us    1.503    83.5
======  ==========  ==========  ===========  =========  =======  ======

ff_hot_low has the least damping at every Cc, and the highest first peak at every Cc up to
1.5 pF, so it sets the tuning. 1.1 pF is the least Cc that keeps its first peak inside the
band there (0.085% of the step; 1 pF gives 0.158%), so it is the chosen tuning. Its worst settling time over the
four corners is 1.63 us, at slow, and 1.05 us at ff_hot_low.

The same amplifier tuned for a monotonic step needs 1.5 pF, the least Cc whose first
peak stays under 0.02% of the step at every corner and at ff_hot_low (0.012% there). Its
worst settling time over the four corners is 2.51 us, at slow. The settling-time
reduction of the chosen tuning over the monotonic one is therefore 2.51 / 1.63 = 1.54
between the worst corners, and 1.45 to 1.66 corner by corner (1.66 at ff_hot_low). The
settle bench reports both tunings at every corner (``settle_mono_us`` and
``settle_ratio``, the monotonic tuning from the Miller capacitor resized in a copy of the
op-amp's netlist), so sign-off keeps this comparison current.

Against each corner's own monotonic tuning the reduction is 1.00 at tt, 1.15 at fast and
1.66 at ff_hot_low, but 0.85 at slow and 0.75 at slow_cold, where a smaller Cc would
already be monotonic. One Cc serves every corner and the least-damped one sets it.

The damping moves with Cc at every corner: at tt from 1.27 to 2.26 over the grid, at
ff_hot_low from 1.00 to 1.50. At slow_cold it is 5.5 to 7.5 with 88 to 91 degrees of phase
margin: the second pole lies far above the crossover there, and the loop is close to an
integrator over its band. The first peak of the 0.4 V step does not follow the
small-signal damping alone: the damping is about 1 or more at every point of
the grid (least 0.996, at 0.9 pF and ff_hot_low), where a two-pole loop without a zero would
not overshoot, and yet the step overshoots at small Cc. The loop's left-half-plane zero and
slewing can both lift the first peak, and the sweep does not separate the two.
