Model of errors and noise
=========================

The model predicts the stage's settling, static gain error, residual offset after the search and
sampled noise from a handful of block runs, and carries records that are too long for transistors,
such as a thousand mismatch samples of the search. It lives in ``baytrim/model.py`` as plain
equations. The ``model`` bench (``baytrim/model_bench.py``) makes the block runs at the corner it is
given, on the same extracted op-amp and DAC and the same schematics as every other bench, takes the
parameters from them and prints the model's figures beside the transistors' own 1% settling time
from a settle run of its own. No parameter is typed in from an earlier run.

Parameters
----------

Every parameter comes from one of four runs that the bench makes at its corner.

=====================================  =========================================================
Parameter                              Run
=====================================  =========================================================
loop gain T(f) of the amplifying loop  ac deck, Middlebrook's double injection (as the ac bench)
open-loop gain A0                      ac deck, op-amp open loop at 0.7 V out, 1 Hz
gm and current of every matched device ac deck, operating point of the open-loop copy
tail and second-stage currents         ac deck, operating point
offset at codes 0, 32 and 63           DC points of op-amp and DAC in unity gain, cal low
rounding shift                         DC point at code 32 with cal high, less the one with cal low
read gate threshold                    DC sweep of the read gate's out input with cal high
Cs, Cf, Cc and the next stage's 1 pF   the simulator's values of the netlist's cap_cmim at the corner
input noise density                    noise bench (``.noise``), 1 kHz to 10 MHz
Pelgrom coefficients                   the kit's mismatch parameters (delvto and factuo)
device areas                           w l m of each device in the extracted netlist
K and the clock period                 the logic's d_cosim wrapper, and the 100 kHz of the phases
=====================================  =========================================================

Settling
--------

The loop gain is fitted with two poles and a zero between 10 Hz and five times its crossover::

    T(s) = T0 (1 + s/wz) / ((1 + s/p1) (1 + s/p2))

The closed loop T/(1 + T) then has two poles s1 and s2, the roots of
(1 + s/p1)(1 + s/p2) + T0 (1 + s/wz) = 0, and its step response follows by partial fractions.
The output slews while the linear response would move faster than the slew rate

    SR = min(I5 / Cc, I7 / (Cc + CL)),   CL = C_next + Cf (1 - beta)

because the first stage can put at most its tail current I5 into Cc, and a rising output gets at
most the second-stage source's I7 for Cc and the load together. With r the largest slope of the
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
the input through gm1. Each binary group of the DAC gets a relative current error with the unit's
sigma over the square root of its unit count, and moves the offset by 2^k LSB when it is steered
from trima to trimb.

The search is then run on every sample as the logic runs it. A trial keeps its bit when the
offset at the trial code, plus the rounding shift that cal turns on, is above the decision level

    v* = (V_read - vcm) / (A0 (1 - exp(-K T p1)))

the least input that moves the open-loop output from vcm to the read gate's threshold in the K
periods of the wait. The residual offset is the offset at the code found, with cal low. The stage
offset adds the network's injection, which the bench reads from its own settle run at mid code
(the amplifying phases with no step hold vcm + 5 Vos + 4 Vinj), to 1.25 times the residual.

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
next stage's own capacitor. All but the first are divided by the stage's gain of 4. The density is
integrated from 1 kHz, so flicker noise below that, which the reset removes as it removes the
offset, is left out.
