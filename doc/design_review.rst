Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and saw only the
requirements and the plan (rows 1 to 8), and the first cut was reviewed again once every built row
was met on the schematic (rows 9 to 14). Each finding came with a worked failing case. The design
was fixed as shown, and no requirement was eased. The last column names what covers the finding
now. Figures in rows 9 to 14 come from ``signoff sim`` of the named bench on the sign-off netlist (the drawn op-amp and DAC
extracted, the other blocks schematic) unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Trials started from a rail with waits that grew toward the LSB. At slow with an offset of
       +1.5 mV the MSB trial needs 24 us and gets 10 us, keeps the wrong bit, and ends 1.7 mV off.
     - blocks the offset rows
     - Every trial is alike: one period of unity-gain reset (zero), then K = 8 open-loop periods,
       so each starts from vcm plus the offset at its trial code. Done comes after 59 periods.
     - ``offset_trimmed`` with 10 seeds at every corner (trim bench); ``done_time`` at every corner
       (stage bench); the search cases just past the MSB and bit-1 decision levels at slow and tt
       (``make searchcases``, recorded in the search cases document).
   * - 2
     - A sign-only search truncates. At slow the residual reaches 0.45 + 0.3 + 0.15 = 0.90 mV.
     - blocks ``offset_trimmed`` at slow
     - A rounding current into the diode-side load node, on only while cal is high, shifts every
       decision by half an LSB plus the share that centres the decision level v*.
     - ``offset_trimmed`` rows; a forced offset swept across two LSBs in tenths of an LSB at slow
       and fast (``make searchcases``).
   * - 3
     - Trim range at -40 C had no margin: 62 units of 6 nA over 46 uS is 8.0 mV.
     - blocks the range rows
     - Iu of about 7.2 nA, for 9.6 mV at 46 uS. The larger LSB at slow is carried in the residual
       budget.
     - ``trim_range_down`` and ``trim_range_up`` at every corner (trim bench); the ac bench prints
       ``gm1_us``.
   * - 4
     - 70 dB at tt leaves 65.1 to 65.7 dB at 125 C, and a cascoded second-stage source does not fit
       in 0.38 V at 125 C.
     - blocks ``dc_gain`` at slow
     - Budget of 67 dB at slow, a single long-channel PMOS second-stage source, the 50 mV
       saturation rule at slow and slow_cold, and the DAC at mid code in the ac bench.
     - ``dc_gain`` at every corner; ``saturation_margin`` (the ac bench's least margin of every
       device that must be saturated) at every corner, and at the crossings (``make crossings``).
   * - 5
     - The read gate is sampled near its threshold by design, and a default XSPICE bridge passes a
       slow edge into the logic as an unknown value.
     - blocks the sign-off run
     - The bridge that reads comp has one threshold at vdd/2, and the logic reads an unknown comp as
       high, so it never stores or drives an unknown value.
     - The trim and stage benches run the logic through that bridge at every corner. The logic
       bench (``logic_bench``) drives comp to x and to a slow ramp at every decision edge, and
       ``logic_reset`` counts unknown outputs in reset (search logic notes).
   * - 6
     - The stage offset limit is 1.25 times the op-amp limit, which leaves no room for the network's
       charge injection. At tt a sample trimmed to 0.65 mV gives 1.01 mV at the stage.
     - costs margin
     - At most 0.6 mV trimmed residual and at most 0.2 mV input-referred injection, with dummy
       switches on the top-plate side.
     - ``stage_offset`` with 3 seeds at tt; the stage bench reports ``injection_mv``.
   * - 7
     - Minimum-settling-time tuning at one corner can leave another corner less damped, with its
       first peak outside the band (about 0.25% at slow_cold when tuned at slow).
     - costs margin
     - Tune at the least-damped corner, found from the damping that the ac bench prints at all four
       corners.
     - ``damping`` and ``settle_time`` at every corner; ``make compsweep`` records the choice in
       the compensation notes.
   * - 8
     - About 60 long transient runs set the CI time, which the plan did not bound.
     - costs the 30-minute aim
     - A trim run must finish in 2 minutes and a stage run in 6, and no planted fault targets a row
       with samples.
     - The run-time table in the README (``signoff sim`` of each bench at slow under
       ``/usr/bin/time``): a trim run takes 19 s of CPU and a stage run 154 s.
   * - 9
     - The ac bench broke each loop at the op-amp's inverting input and injected a voltage there,
       between two high-impedance sides, so it read the method as well as the loop: 90.1 degrees
       at 690 kHz at tt against 84.5 degrees at 636 kHz by double injection, and the damping fit
       printed its cap (3.78) at three corners.
     - misleads the stability rows
     - Middlebrook's double injection at the same break, each of the three copies on a bias
       block of its own. The damping is now 1/(2|H|) at the frequency where the closed loop
       H = T/(1 + T) reaches -90 degrees, which is exact for a two-pole loop and has no cap. On
       the schematic at tt it moves from 1.43 to 1.74 as Cc goes from 1.1 to 1.5 pF, and it
       moves the same way at every corner (compensation notes).
     - ``stability_amplify``, ``stability_reset`` and ``damping`` at every corner (ac bench);
       ``make compsweep`` for the damping against Cc.
   * - 10
     - The held output drifted over the amplifying phase: -0.31 mV at fast and -0.49 mV at
       ff, 1.08 V, 125 C, where the first peak left the band.
     - costs the settling margin
     - The gate current of the input pair (20 pA a device at fast) and of the join switch charged
       Cf. The pair went from 40 um2 to 5 um2 (5u/1u), the join switch and its dummy to the least
       width, and Cu from 250 fF to 400 fF. The drift is 0.002 to 0.025 mV at the four corners.
     - ``held_drift`` at every corner (settle bench, at most 0.1 mV); the crossings.
   * - 11
     - The DAC line's cascode had -102 mV of saturation margin at slow, the load's xm4 3 mV at ff,
       1.08 V, 125 C, and the mirror copies' bottoms sat up to 38 mV apart.
     - costs accuracy of the DAC and the mirrors
     - No cascode in the reference diodes' loops, a load top of W/L = 1 that keeps its gate drive
       hot, long narrow self-cascodes in the bias. The least margin is 93 mV (slow) and the copies
       sit within 6.2 mV at the four corners.
     - ``saturation_margin`` (at least 50 mV) and ``bias_copy_error`` (at most 10 mV) at every
       corner (ac bench); the crossings.
   * - 12
     - The kit NAND2 read gate drew up to 29 uA while the open-loop output dwelt near its
       threshold, and the supply figure averaged only after done.
     - breaks the 20 uA row while clocked
     - A NAND2 with a long, narrow out input (0.2 to 1 uA at its threshold over the corners, DC
       sweep of the gate). ``supply_ua`` is now the largest whole-period mean from enable on:
       10.60 uA at tt, against 10.24 uA after done.
     - ``supply_current`` at tt, ``supply_current_done`` beside it (stage bench, 3 samples).
   * - 13
     - Every network switch was NMOS only, where the specification names CMOS transmission gates.
     - departs from the specification
     - The bottom-plate switches and the inp tie are transmission gates. The park, join, tie and
       unity-gain switches on the floating summing node stay NMOS: with PMOS halves added (a copy
       of the network, settle bench through benches/crossings.toml) the held drift is 0.57 mV at
       slow and 0.89 mV at ff, 1.08 V, 125 C, against 0.012 and 0.044 mV, and the settling time
       at that crossing grows from 0.98 to 3.31 us. Listed deviation.
     - ``held_drift`` and ``settle_time``; this row.
   * - 14
     - The trim bench's search started with en low and both phases low, where the op-amp's
       nodes float; with a second draw of seeds (seed 7) the third sample failed at t = 0.
     - voids a sample
     - Every transient starts with en high and phi1 high, so the operating point has the bias on
       and the op-amp closed, and en falls at 1 us to reset the logic before the enable. The same
       draw now simulates all ten samples at tt and trims them to -0.18 to +0.18 mV
       (``signoff sim signoff/baytrim.toml trim --corner tt --samples 10 --seed 7``).
     - Every bench; the trim bench on that draw.

