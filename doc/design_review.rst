Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and saw only the
requirements and the plan (rows 1 to 8), the first cut was reviewed again once every built row
was met on the schematic (rows 9 to 14), the drawn core, the model and the logic once they stood
(rows 15 and 16), the plan of the later modes before the second gain was built (rows 17 to 21),
with a trial of the planned capacitors after that review (row 22), the landing of gain 8 (rows 23
to 27), and the plan of the chopper and of the margins over the whole range (rows 28 to 31), with
a trial of the gain-8 budget after it (row 32). Each finding came with a worked failing case. The
design was fixed as shown, and no requirement was eased. The last column names what covers the
finding now. Figures in rows 9 to 14 come from ``signoff sim`` of the named bench on the first
cut's sign-off netlist (the drawn op-amp and DAC extracted, the other blocks schematic), run on
2026-12-21 and 2026-12-22, unless the row says otherwise. Rows 23, 24, 25, 29 and 32 belong to the
margins over the whole range, which is not built yet; each stays open with its reason.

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
   * - 15
     - The crossings left out the skewed processes. At sf, 1.08 V, 125 C with R and C wcs the
       input pair's saturation margin was 43 mV (xm1) and 46 mV (xm2) against the 50 mV rule, and
       the DC gain 67.4 dB against 66.
     - costs the gain and headroom margin
     - The schematic's pair now has the drawn 1.25 um units, and the pair is 1.5 um long, which
       raises its vsg and with it the tail (design notes, "Input pair headroom at sf, 1.08 V,
       125 C"). sf and fs run at 1.08 V at -40 and 125 C in the crossings, in both gains. At sf,
       1.08 V, 125 C the least margin is 58.8 mV in gain 4 and 81.9 mV in gain 8, with 68.1 and
       67.8 dB of gain, and the load's own least margin at ff, 1.08 V, 125 C is 64.5 mV.
     - ``make crossings`` of 2026-12-22 (crossings document): ``saturation_margin``,
       ``saturation_margin_gain8``, ``dc_gain`` and ``dc_gain_gain8`` at eight crossings, every
       figure met; the same rows at the four corners in the sign-off run.
   * - 16
     - The notes concluded from ten samples a corner that the transistors' offset spreads more
       than the model's before trim (2.7 to 2.8 mV against 2.0 to 2.15 mV).
     - misleads the model notes and the README
     - ``make offsetspread`` runs the trim bench on 100 transistor samples at tt outside CI. On
       the drawn core of the sign-off run it gives 2.31 mV before trim (95% interval 2.03 to
       2.68 mV), which holds the model's 2.10 mV, and 0.135 mV after the search against the
       model's 0.144 mV, every sample within -0.239 to +0.278 mV. The model notes say what ten
       samples can and cannot show, and the README no longer draws the conclusion.
     - ``make offsetspread`` and its record of 2026-12-22 22:40 UTC, quoted in the model notes
       ("Model against the transistor samples").
   * - 17
     - Chopper switches in series with the pair's drains and the load would carry the first
       stage's DC current and take 5 to 6 mV of headroom in every mode.
     - blocks the chopped op-amp
     - No chopper switch carries DC: the pair and the load halves stay wired to their nodes and
       the DAC, and the switches move only the inputs onto the pair's gates, the mirror's gate
       line (to node a or b) and the second stage's tap (to node b or a). In the CI run of
       2026-12-23 the least saturation margin is 94.3 mV at the four corners in both gains and
       both states, and at sf, 1.08 V, 125 C the pair keeps 54.0 mV (``make crossings``); the
       load's side is in the design notes ("Load margin at ff, 1.08 V, 125 C after the second
       stage's balance").
     - ``saturation_margin``, ``saturation_margin_chop`` and ``dc_gain_chop`` at every corner (CI
       run of 2026-12-23: 94.3 to 129.7 mV, 69.5 to 74.9 dB); the same at the crossings (``make
       crossings``, crossings document).
   * - 18
     - Gain 8 would settle in about 3.5 us at slow, and a smaller switched Cc would also run the
       unity-gain reset and the search's trials.
     - threatens ``settle_time_gain8`` and the reset loop
     - One Cc of 1.1 pF for both gains. g8 switches in three more tail copies (1.65 uA) and one
       more load unit a side, so the load keeps its current density, and nothing unused floats.
       Gain 8 settles in 2.40 / 3.37 / 1.74 / 2.68 us (tt / slow / fast / slow_cold) with 61.4 to
       83.7 degrees of reset margin, and within 3.24 us and with at least 50.2 degrees at the
       crossings.
     - ``settle_time_gain8``, ``stability_amplify_gain8`` and ``stability_reset_gain8`` at every
       corner (sign-off run); the same rows at the crossings (``make crossings``); the search
       cases in gain 8 (``make searchcases``, worst residual 0.293 mV at slow); the compensation
       sweep in both gains (compensation notes).
   * - 19
     - The chopped two-sample mean keeps every error that does not change sign with the chopper,
       so a tight stage target could not be met and no row would show that chopping works.
     - misleads the chopped mode's rows
     - The two-state mean's budget is stated beside its row: the second stage's balance and
       random part over the first stage's gain, and no chopper charge at DC. The chopper's own
       effect is read from the trim bench's DC points at the searched code in both states
       (``offset_chopped``), the stage's two-sample mean is reported less the same samples'
       injection (``offset_less_injection_chop``), and the stage row with chop high is the
       specification's ``stage_offset_chop``.
     - ``offset_chopped`` at every corner over ten samples (CI run of 2026-12-23: -0.119 to
       +0.061 mV, standard deviation 44 to 61 uV; open against the +-50 uV target, in the
       pending list); ``balance`` beside it; ``stage_offset_chop``, ``injection_chop`` and
       ``offset_less_injection_chop`` at tt with three samples (-0.021 to +0.089, 0.039 to
       0.050 and -0.060 to +0.040 mV); the model's two-state mean over its thousand samples.
   * - 20
     - The stage bench's constants were those of gain 4, and its input alternated every period
       in step with a chopper.
     - misreads gain and offset in both modes
     - The stage bench reads the gain parameter, steps the input by 0.4 V over the gain, and
       takes the op-amp's offset to the input by 1.25 in both gains (fb follows out during phi1)
       divided by the gain of the setting. With chop high the input holds each level for two
       periods, so that each level is amplified once in each state, and gain and offset come
       from two-sample means paired by chs; the measurement refuses an odd count of samples.
     - ``stage_gain_gain8`` at every corner and ``stage_offset_gain8`` with 3 samples at tt
       (sign-off run, 7.958 to 7.976 and 0.024 to 0.152 mV); ``injection_gain8``; the tests of
       the gain parameter and of the injection in both gains; ``stage_gain_chop`` at every corner
       (CI run of 2026-12-23: 3.986 to 3.990) and ``stage_offset_chop``; the stage measurement's
       tests on analytic records with an alternating offset in both pairings and with an odd
       count of samples.
   * - 21
     - Halving Cf for gain 8 would double the held output's drift, and an input chopper would add
       leakage on inn.
     - breaks the held-drift rule in gain 8
     - Cu of 200 fF, Cs 3.2 pF, Cf 0.8 pF in gain 4 and 0.4 pF in gain 8, so no gain has less
       feedback capacitance than before. The held drift in gain 8 is 0.016 to 0.056 mV at the
       four corners and 0.036 mV at ff, 1.08 V, 125 C. The largest is 0.098 mV, at fs, 1.08 V,
       125 C, once the netlist reduction stopped doubling the junction area of the shorted
       switch dummies on inn (design notes, "Junction area of the shorted dummies"). The
       chopper's input switches are NMOS only, at the least width, and share their diffusions
       on inn (row 30). With chop low the drift in gain 8 is 0.004 to 0.053 mV at the four
       corners; in state B it is 0.014 to 0.062 mV at tt, fast and slow_cold but 0.204 mV at slow,
       where the overdamped gain-8 loop still carries the tail of its step from the reset level
       (row 23).
     - ``held_drift_gain8`` and ``held_drift_chop`` at every corner (CI run of 2026-12-23;
       ``held_drift_chop`` open in the pending list) and at the crossings (``make crossings``).
   * - 22
     - Gain 8 on the first-cut op-amp settled with 4% margin at slow, and Cfb parked on vcm hung
       on the reset loop (55 degrees at slow against 70 in gain 4).
     - blocks ``settle_time_gain8`` at the crossings
     - fb follows out during phi1 in gain 8, so the reset loop is the same in both gains, and g8
       switches in the tail copies and load units of row 18. The offset factor is 1.25 in both
       gains.
     - ``settle_time_gain8`` and ``stability_reset_gain8`` at every corner and crossing;
       ``saturation_margin_gain8`` (at least 94.3 mV at the corners in the CI run of 2026-12-23
       and 54.3 mV at the crossings in ``make crossings`` of the same day).
   * - 23
     - Gain 8 is not at minimum settling time: its loop is overdamped and its step has no first
       peak.
     - costs the settling margin of gain 8
     - Open: the split Miller capacitor belongs to the margins over the whole range, not built
       yet. Today gain 8 settles in 1.79 to 3.44 us at the four corners with a damping of 2.1 to
       4.9 (CI run of 2026-12-23), and in at most 3.31 us at the crossings.
     - ``settle_time_gain8`` and ``damping_gain8`` at every corner; ``settle_time_chop`` in gain 8;
       the crossings.
   * - 24
     - The minimum-settling-time tuning was set at a crossing that is not the least damped one
       (ff, 1.32 V, 125 C, R and C bcs, is not among the project's crossings).
     - breaks the technique's criterion; thins the reset margin
     - Open: the first peak's figure and the retuning belong to the margins over the whole range.
       ``make crossings`` runs sixteen crossings today, ff, 1.32 V, 125 C among them.
     - The crossings document (sixteen crossings).
   * - 25
     - The search truncates instead of rounding at high supply and high temperature, because its
       decision level follows the read gate's threshold and A0.
     - costs the residual-offset margin
     - Open: the read gate referenced to the trial's start belongs to the margins over the whole
       range. The residual after the search is -0.215 to +0.204 mV over the ten samples a corner
       in gain 4 (CI run of 2026-12-23).
     - ``offset_trimmed`` at every corner; the search cases (search cases document).
   * - 26
     - The model's settling in gain 4 drifted from the transistors once the network changed (8.7
       / 6.1 / 11.9 / 4.5% at 1%, 7 to 23% slow at 0.1%).
     - thins the model_agreement row's margin
     - The loop fit carries the bias line's doublet (model notes, "Settling"; design notes,
       "Model's settling in gain 4 and the bias line's doublet"), and the 0.1% agreement is
       printed beside the 1% row. In the CI run of 2026-12-23 the model lies 3.8 / 1.6 / 7.2 /
       1.1% from the transistors at 1% and 6.3 / 5.0 / 8.4 / 0.3% at 0.1% in gain 4, and within
       2.4% at 1% in gain 8.
     - ``model_agreement``, ``model_agreement_gain8`` and ``model_agreement_chop`` at every corner;
       ``model_agreement_fine`` and ``model_agreement_fine_gain8`` beside them; the model's tests
       of the doublet.
   * - 27
     - The held drift in gain 8 had 2% margin at fs, 1.08 V, 125 C (0.098 mV), with the join
       dummy's source extracted at about 2.4 um2 where about 0.6 um2 is drawn.
     - blocks the chopped mode's drift budget
     - The 2.3 um2 was Magic's Metal1 on a shorted dummy's empty terminal, not diffusion; inn and
       top leave Metal1 at the switch contacts, and the netlist reduction gives a shorted device
       its drawn diffusion (design notes, "What Magic gives a shorted dummy": 0.094 mV before,
       0.083 mV after the rerouting, 0.076 mV with the drawn areas, schematic op-amp). The inn tie
       and the inp tie's NMOS half went to 0.15 um; the park and reset switches stay at 0.3 um
       (design notes, "Narrow switches keep their junctions"). In gain 8 at fs, 1.08 V, 125 C the
       drift is now 0.028 mV with chop low and 0.175 mV in state B, and at ff, 1.08 V, 125 C
       0.055 and 0.028 mV (``make crossings`` of 2026-12-23, extracted op-amp, DAC and
       network).
     - ``held_drift_gain8`` and ``held_drift_chop`` at every corner and at the crossings.
   * - 28
     - The chopper's output-tap switch sits in the second stage's gate path, and its resistance
       taken out of Rz would not cancel the zero.
     - breaks stability_reset in gain 8 and the first peak in gain 4
     - Rz stays whole at 35 kohm, 14% over 1/gm6 where gm6 is least (27.9 kohm at 125 C, with
       the bcs rppd at 0.91 times its value). The tap and gate-line switches are 2 um wide, with
       poles of 116 and 118 MHz at slow_cold in gain 8, 18 times the reset crossover
       (compensation notes, extracted op-amp). These figures were taken before the load's and
       the second stage's top devices were narrowed, which lowers both nodes' capacitance. The sweep was rerun with the switches in, both states and both gains.
       The reset loop keeps 69.3 degrees at the four corners in state B (CI run of 2026-12-23)
       and 55.4 degrees at the crossings (ss, 1.08 V, 125 C, bcs, gain 8, state B).
     - ``stability_reset_chop`` and ``stability_reset_gain8`` at every corner; ``make crossings``
       in both states; ``make compsweep``.
   * - 29
     - A faster open-loop ramp cannot centre the search's decision level.
     - breaks the residual budget of the margins plan
     - Open: the trial-referenced read gate belongs to the margins over the whole range, not
       built yet.
     - ``offset_trimmed`` at every corner; the search cases.
   * - 30
     - The input chopper's diffusions on inn would break the held drift where it is thinnest.
     - breaks held_drift in every mode
     - The input switches are NMOS only at 0.15 um, two stacks whose middle diffusion holds inn
       or inp, 14.9 kohm at slow_cold. The drift in gain 8 at fs and ff, 1.08 V, 125 C is in row
       27; at the four corners it is 0.004 to 0.053 mV with chop low and 0.014 to 0.204 mV in
       state B, where slow misses the project's 0.1 mV from the gain-8 step's tail (row 23).
     - ``held_drift_gain8`` and ``held_drift_chop`` at every corner (``held_drift_chop`` open in
       the pending list); the crossings.
   * - 31
     - The +-50 uV target of the chopped two-state mean sat below the term that chopping leaves,
       with the second stage balanced at 0.7 V.
     - the chopped mode's main figure can't be met
     - The second stage is balanced at out = vcm with the DAC's whole current (M6's bottom is the
       load's unit a little narrower, its top sized to centre the balance: -0.72 to +0.57 mV at
       the four corners on the schematic, nominal sample), the balance is printed by the trim
       bench, and the mean's budget is stated beside the row. The random part remains: the mean
       spreads by 44 to 61 uV over the ten samples a corner and 12 of 40 lie outside +-50 uV (CI
       run of 2026-12-23); three attempts are in the design notes, and the row stays open. The
       reset margin at slow in gain 8 is 69.6 degrees (61.4 before the chopper).
     - ``offset_chopped`` and ``balance`` at every corner over ten samples; the model's two-state
       mean; ``stability_reset_gain8``.
   * - 32
     - Gain 8 at its own minimum-settling-time tuning settles well under the plan's 2.6 us.
     - none; it sets the target
     - Open: Cc1 belongs to the margins over the whole range, not built yet.
     - ``settle_time_gain8`` at every corner and crossing.
   * - 33
     - M6's top reaches vdsat at the 0.3 V reset level when hot (61 dB).
     - breaks dc_gain
     - Load and M6 at half the density; the load top keeps about 10 mV at ff, 125 C.
     - ``dc_gain`` at 0.3 to 0.7 V out; crossings.
