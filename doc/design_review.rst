Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and saw only the
requirements and the plan. Each finding below came with a worked failing case. The plan was fixed
as shown, and no requirement was eased. The last column names what covers the finding now, or the
entry in ``signoff/pending`` that stands for the part that will.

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
       (stage bench). The cases with offsets placed just past v* at the MSB and bit-1 levels are
       not built yet (pending entry ``search_cases``).
   * - 2
     - A sign-only search truncates. At slow the residual reaches 0.45 + 0.3 + 0.15 = 0.90 mV.
     - blocks ``offset_trimmed`` at slow
     - A rounding current into the diode-side load node, on only while cal is high, shifts every
       decision by half an LSB plus the share that centres the decision level v*.
     - ``offset_trimmed`` rows. The sweep of a forced offset across two LSBs at slow and fast is
       not built yet (pending entry ``search_cases``).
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
     - ``dc_gain`` at every corner; the ac bench prints the saturation margin of each op-amp
       device and of the bias block's mirror bottoms and DAC-line cascode. The DAC-line cascode
       misses the 50 mV rule at tt and slow, and the mirror bottoms at every corner (pending entry
       ``bias_headroom``).
   * - 5
     - The read gate is sampled near its threshold by design, and a default XSPICE bridge passes a
       slow edge into the logic as an unknown value.
     - blocks the sign-off run
     - The bridge that reads comp has one threshold at vdd/2, and the logic reads an unknown comp as
       high, so it never stores or drives an unknown value.
     - The trim and stage benches run the logic through that bridge at every corner. The logic
       bench that drives comp to x and to a slow ramp, and ``logic_reset``, come with the logic
       bench (pending entries ``logic_bench`` and ``baytrim:spec:logic_reset``).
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
     - The run-time table in the README. A stage run takes 2.9 minutes of CPU at slow. A trim
       run takes 3.1 minutes and misses its 2 minutes (pending entry ``run_time_trim``).
