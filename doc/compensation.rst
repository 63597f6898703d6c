Compensation
============

The op-amp is a Miller two-stage amplifier with a cap_cmim Miller capacitor Cc and
an rppd nulling resistor Rz in series from the first-stage output (trimb) to the
output. Both are parameters of the ``opamp`` subcircuit, and the defaults are the
chosen tuning:

=========  ========  ==============================================
Parameter  Value     Device
=========  ========  ==============================================
cc         1.45 pF   cap_cmim, 31.1 um square
rz         20 kohm   rppd, 1 um wide, 76.9 um long
=========  ========  ==============================================

We size the stage for bandwidth first (gm1 of 34 uS at tt) and then pick Cc for
minimum settling time. A second-order loop settles fastest when the first peak of
its step just reaches the edge of the error band and never leaves it (Walling,
Shekhar and Allstot, "Wideband CMOS Amplifier Design: Time-Domain Considerations",
Section II). For the 0.1% band of the 0.4 V step the first peak may reach 0.4 mV.
Rz stays near 1/gm6 to cancel the right-half-plane zero. gm6 of the self-cascode
second stage is 42 uS at slow, 57 uS at tt and 73 uS at fast, so 20 kohm sits
between the corners.

How the tuning is found
-----------------------

The sweep runs the settle testbench (``benches/settle.sp``) once for every Cc, Rz
and corner, on the schematic, and measures each amplifying phase that carries the
0.3 V to 0.7 V step. It is run from the project root::

    make compsweep

which runs ``python3 benches/compsweep.py`` over Cc from 1 to 4 pF at Rz = 20 kohm and
the four corners, in ``build/compsweep``. ``--cc``, ``--rz``, ``--corners`` and
``--jobs`` change the grid and the number of simulations at once.

Settling times come from the settling measurement of the ``baytrim`` package, on the
waveform that the testbench writes. The first peak and the final value are both taken
up to 50 ns before phi2 falls, so that the switches' kick at the clock edge is not
counted as overshoot.
The minimum-settling tuning is the least Cc whose first peak stays inside the band
at every corner. A step counts as monotonic when its first peak stays below 0.02% of
the step (80 uV), because the held output droops by a few tens of microvolts.

Results
-------

These figures come from schematic simulation by ``benches/compsweep.py`` with its
default grid (``make compsweep``), at Rz = 20 kohm, after the final value was moved
50 ns ahead of the phi2 edge (see the design notes). The testbench's next-stage load
has since gained its own clock buffers and its reset to vcm on phi1. With them the
settling figures of the chosen tuning at tt and fast moved by less than 0.2 ns
(``signoff sim`` of the settle testbench at each corner), and the sweep was not rerun. A negative first peak means
that the step never crossed its final value.

======  =========  ===========  =============  ===========
Cc      Corner     First peak   Settle 0.1%    Settle 1%
======  =========  ===========  =============  ===========
1p     tt            0.149%     1.193 us      0.590 us
1p     slow          0.069%     1.066 us      0.844 us
1p     fast          0.293%     1.269 us      0.420 us
1p     slow_cold     0.049%     0.788 us      0.604 us
1.15p  tt            0.075%     0.922 us      0.720 us
1.15p  slow          0.020%     1.358 us      1.021 us
1.15p  fast          0.185%     1.331 us      0.520 us
1.15p  slow_cold     0.016%     0.998 us      0.731 us
1.3p   tt            0.043%     1.121 us      0.847 us
1.3p   slow          0.006%     1.651 us      1.196 us
1.3p   fast          0.129%     1.370 us      0.614 us
1.3p   slow_cold     0.007%     1.201 us      0.854 us
1.45p  tt            0.030%     1.320 us      0.971 us
1.45p  slow          0.003%     1.935 us      1.368 us
1.45p  fast          0.098%     0.910 us      0.707 us
1.45p  slow_cold     0.004%     1.396 us      0.974 us
1.6p   tt            0.024%     1.516 us      1.095 us
1.6p   slow          0.001%     2.209 us      1.538 us
1.6p   fast          0.082%     1.047 us      0.798 us
1.6p   slow_cold     0.004%     1.584 us      1.093 us
1.8p   tt            0.018%     1.771 us      1.258 us
1.8p   slow          0.000%     2.562 us      1.764 us
1.8p   fast          0.069%     1.229 us      0.919 us
1.8p   slow_cold     0.003%     1.826 us      1.248 us
2p     tt            0.014%     2.021 us      1.420 us
2p     slow         -0.000%     2.903 us      1.987 us
2p     fast          0.060%     1.409 us      1.039 us
2p     slow_cold     0.002%     2.062 us      1.403 us
2.5p   tt            0.005%     2.633 us      1.821 us
2.5p   slow         -0.000%     3.674 us      2.532 us
2.5p   fast          0.042%     1.853 us      1.338 us
2.5p   slow_cold     0.000%     2.639 us      1.784 us
3p     tt            0.000%     3.225 us      2.218 us
3p     slow         -0.000%     4.206 us      3.040 us
3p     fast          0.027%     2.295 us      1.634 us
3p     slow_cold    -0.000%     3.194 us      2.160 us
4p     tt           -0.000%     4.144 us      2.971 us
4p     slow         -0.001%     4.592 us      3.807 us
4p     fast          0.003%     3.179 us      2.222 us
4p     slow_cold    -0.000%     4.079 us      2.879 us
======  =========  ===========  =============  ===========

The fast corner has the highest first peak at every Cc, and 1.45 pF is the least Cc that
keeps its first peak inside the band there (0.098% of the step), so it is the chosen
tuning. Part of that peak is not damping. At fast the held output droops by about
0.4 mV between the first peak and the end of the phase (the input pair's gate leakage,
see the design notes), and the peak is measured against the end-of-phase value. The
small-signal damping that the ac testbench prints is lowest at slow. Its worst settling time over the corners is 1.94 us, at slow.

The same amplifier tuned for a monotonic step needs 4 pF, the least Cc whose first
peak stays under 0.02% of the step at every corner. Its worst settling time is
4.59 us, at slow, which would miss the specification's 4 us. The settling-time
reduction of the chosen tuning over the monotonic one is therefore 4.59 / 1.94 =
2.37 between worst corners, and 2.37 to 3.49 corner by corner. The settle bench
reports both tunings at every corner (``settle_mono_us`` and ``settle_ratio``), so
sign-off keeps this comparison current.

Against each corner's own monotonic tuning the reduction is 1.34 at tt and 3.49 at
fast, but 0.85 at slow and 0.72 at slow_cold, where a smaller Cc would already be
monotonic. One Cc serves every corner and the least-damped one sets it.

The step is large-signal. The input pair is overdriven for the first 0.2 us, and the
overshoot at small Cc comes mostly from slew recovery of the second stage, not from
the small-signal damping, which the ac testbench puts well above 1 at these values.
