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
    python3 benches/compsweep.py --cc 1p,1.15p,1.3p,1.45p,1.6p,1.8p,2p --rz 20k \
        --corners tt,slow,fast,slow_cold --out build/compsweep

Settling times come from the settling measurement of the ``baytrim`` package, on the
waveform that the testbench writes. The first peak is taken against the output 20 ns
before phi2 falls, so that the clock edge's feedthrough is not counted as overshoot.
The minimum-settling tuning is the least Cc whose first peak stays inside the band
at every corner. A step counts as monotonic when its first peak stays below 0.02% of
the step (80 uV), because the held output droops by a few tens of microvolts.

Results
-------

These figures come from schematic simulation by ``benches/compsweep.py`` with the
command above, at Rz = 20 kohm. The slow_cold rows were run separately with
``--corners slow_cold``, after the testbench was changed to raise en at 0.2 us (the
operating point did not converge at slow_cold with en high from the start).

=====  =========  ===========  =============  ===========
Cc     Corner     First peak   Settle 0.1%    Settle 1%
=====  =========  ===========  =============  ===========
1 pF   tt         0.141%       1.395 us       0.588 us
1 pF   slow       0.062%       1.052 us       0.841 us
1 pF   fast       0.284%       3.394 us       0.417 us
1 pF   slow_cold  0.050%       1.192 us       0.598 us
1.15p  tt         0.068%       1.423 us       0.717 us
1.15p  slow       0.014%       1.333 us       1.018 us
1.15p  fast       0.176%       4.459 us       0.516 us
1.15p  slow_cold  0.016%       0.952 us       0.724 us
1.3p   tt         0.036%       1.093 us       0.842 us
1.3p   slow       0.001%       1.612 us       1.191 us
1.3p   fast       0.120%       3.384 us       0.609 us
1.3p   slow_cold  0.007%       1.136 us       0.845 us
1.45p  tt         0.024%       1.281 us       0.966 us
1.45p  slow       0.000%       1.883 us       1.362 us
1.45p  fast       0.090%       3.381 us       0.701 us
1.45p  slow_cold  0.005%       1.314 us       0.964 us
1.6p   tt         0.018%       1.467 us       1.088 us
1.6p   slow       0.000%       2.145 us       1.532 us
1.6p   fast       0.074%       3.378 us       0.791 us
1.6p   slow_cold  0.004%       1.487 us       1.080 us
1.8p   tt         0.014%       1.708 us       1.250 us
1.8p   slow       0.000%       2.482 us       1.756 us
1.8p   fast       0.062%       3.375 us       0.910 us
1.8p   slow_cold  0.003%       1.711 us       1.234 us
2 pF   tt         0.010%       1.945 us       1.411 us
2 pF   slow       0.000%       2.809 us       1.978 us
2 pF   fast       0.054%       3.372 us       1.029 us
2 pF   slow_cold  0.002%       1.931 us       1.386 us
=====  =========  ===========  =============  ===========

The fast corner is the least damped at every Cc, and 1.45 pF is the least Cc that
keeps its first peak inside the band, so it is the chosen tuning. No grid point gives
a monotonic step at the fast corner, so there is no single monotonic tuning to compare
with. Against each corner's own monotonic tuning the result is:

=========  ==================  ========================  =========
Corner     Settle at 1.45 pF   Monotonic tuning          Reduction
=========  ==================  ========================  =========
tt         1.281 us            1.6 pF, 1.467 us          1.15
slow       1.883 us            1.15 pF, 1.333 us         0.71
slow_cold  1.314 us            1.15 pF, 0.952 us         0.72
fast       3.381 us            none up to 2 pF           n/a
=========  ==================  ========================  =========

Note that the reduction is below 1 at slow and slow_cold, because one Cc serves all
corners and the fast corner sets it. At fast the 0.1% settling time hardly moves with
Cc (3.37 to 3.39 us): after the first peak the output falls by about 0.35 mV over
3 us, a slow tail that the two-pole tuning cannot reach. Its source is not yet found,
and it is the first thing to remove, since it also leaves the least margin to the
specification's 4 us.

The table was made before the next stage's switch in the settle testbench got its own
clock buffer (two kit inverters). That change moves only the instant at which the
next stage lets go of the output, after the end of the measured window, but the sweep
must be run again to confirm the table.

The step is large-signal. The input pair is overdriven for the first 0.2 us, and the
overshoot at small Cc comes mostly from slew recovery of the second stage, not from
the small-signal damping, which the ac testbench puts well above 1 at these values.
