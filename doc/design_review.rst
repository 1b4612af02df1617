Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification and the plan. They worked concrete cases through it and
reported faults they could show. A second review of the plan, done by
reading and without simulation, added the cases S1 to S5. The table keeps
each finding with its fix, the test or run that covers it, and where it
stands now.

Status words: *fixed* (the fix is built and the named run shows it),
*built* (the fix is in the circuit or logic, but the run that would show it
is pending), *open* (not built yet, listed in ``signoff/pending``).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - R1
     - The tone puts 0.2 V peak on Z. A plain OTA pair loses 9 to 60 % of
       its gm there, and the search nulls the phase with that gm, so the
       small-signal f0 at the held code reads 5 to 46 % high.
     - high
     - Source-degenerated NMOS pair in one segment a tail input, at equal
       current density, so gm follows the enabled units and compresses
       alike at every code.
     - ``ota_gm`` block bench (gm at codes 0, 19, 63 and its compression
       at 0.22 V peak); ``cal.f0_err_pct``.
     - STATUS_R1
   * - R2
     - At slow_cold X and Y swing 0.23 to 1.39 V during the search; a
       follower that clips there moves f0 by 0.6 to 1.7 %.
     - high
     - Complementary weak-inversion input pairs and a class-AB output in
       the Y-to-X follower; the OTA's O- output without cascodes.
     - ``cal`` prints the X and Y extremes of the search at every corner;
       ``cal.f0_err_pct`` at slow_cold.
     - STATUS_R2
   * - R3
     - A plain mirror input at W cannot meet input impedance, noise and
       current together (5.1 pA/rtHz at 1 kohm, or 4 degrees of input
       phase at 1.5 pA/rtHz).
     - high
     - Regulated common-gate input, loop broken at WA/WG with its own
       phase-margin row.
     - ``pm.input_pm_deg``; ``cal.noise_pa``.
     - STATUS_R3
   * - R4
     - The search holds the last code below 1 MHz, so f0 can sit a whole
       step low (2 % at code 0).
     - high
     - A half unit in the tail DAC is turned on with done.
     - Logic sequence test (held state has the half unit on);
       ``cal.f0_err_pct``.
     - STATUS_R4
   * - R5
     - The staircase's 7th and 9th harmonics add 2.3 to 2.9 mV at the
       strobe and hold f0 low by up to 0.5 %.
     - medium
     - A designed comparator threshold of about +2.6 mV.
     - ``offset.offset_mv`` (mean is the designed threshold, sigma is
       judged). Sizing by the model is open.
     - STATUS_R5
   * - R6
     - A tail DAC cannot give both a 2 % step and a 0.76 to 1.40 span unless
       gm is proportional to the tail current, and a pre-trim figure read
       at code 100000 shows an offset rather than a spread.
     - high
     - Segmented OTA of R1; 25 base units, nominal code 19, which is also
       the reset code.
     - ``cal.f0_pretrim_err_pct``; ``ota_gm`` gm per code.
     - STATUS_R6
   * - R7
     - The loop's excess phase narrows the bandwidth by f0 a radian; a
       follower with 1.4 degrees of lag gives 377 kHz at slow_cold.
     - high
     - Rlead in series with C2 cancels the lag; RC bandwidth aimed at
       490 kHz.
     - ``bw.bw_khz`` at every corner; ``pm`` prints the closed follower's
       phase at 1 MHz.
     - STATUS_R7
   * - R8
     - The f0 error budget was sized at tt, where 1 % of f0 is 8 mV at the
       strobe, but at fast_hot it is 5.5 mV.
     - high
     - Budget sized at fast_hot: comparator sigma by design 1.2 mV,
       reference and kickback 1 mV, skew 1 ns.
     - ``offset.offset_mv`` sigma; ``cal.f0_err_pct`` at fast_hot. The
       200-seed calibration runs are open.
     - STATUS_R8
   * - R9
     - The OTA noise line used the tt divisor; at fast_hot the noise sum
       was 3.2 pA/rtHz against a 2.85 budget.
     - medium
     - Noise table sized at fast_hot.
     - ``cal.noise_pa`` at every corner.
     - STATUS_R9

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - S1
     - With 1:2 output mirrors the OTA needs 44 uS in the pair at fast_hot,
       and the pair, its resistors and six mirror devices give about
       4.2 pA/rtHz, so the filter reaches about 4.8 pA/rtHz against 3.5.
     - high
     - Output mirrors copy at 1:1, so the pair carries the full gm and the
       mirrors' share of the input-referred noise halves.
     - ``cal.noise_pa`` at every corner.
     - STATUS_S1
   * - S2
     - With one tail input a segment, half the tail current flows through
       each degeneration resistor and drops about 0.2 V, leaving the tail
       node at 0.11 V at slow_cold and near zero at Z's trough.
     - high
     - The degeneration resistor runs between the two sources, each with
       its own half-current tail sink, so it drops no DC voltage. Every
       segment has an A and a B tail port.
     - ``ota_gm.tail_node_min_v`` at Z's trough (row ``tail_headroom`` of
       the project's configuration, at least 0.15 V).
     - STATUS_S2
   * - S3
     - Calibrated f0 and bandwidth are judged only on schematics. 0.7 pF
       more at Z than estimated takes the slow_cold bandwidth to about
       376 kHz while the schematic row still passes.
     - high
     - The core's configuration of kind analog will run ``bw`` and ``cal``
       with the extracted core at every corner, to the same limits.
     - Open until the core is drawn (``core-layout`` and
       ``extracted-core-rows`` in ``signoff/pending``).
     - open
   * - S4
     - A one-clock reset while the tone rings freezes a reference 0.16 V
       high, so trial 32 is read low and the search ends 13 % high with
       done raised.
     - high
     - After release the logic keeps PRE on, the tone off and the nominal
       code for eight tone periods before the first trial. Calibration
       ends about 44.4 us after release.
     - Logic sequence test (one-clock reset during the search, then a
       full search with at least 64 clocks of precharge);
       ``cal.cal_time_us``.
     - STATUS_S4
   * - S5
     - The model bench compares core's f0 at the model's own code, so an
       error in the model's phase detector moves both figures together and
       the agreement row passes while the calibrated frequencies differ.
     - high
     - The model bench will also compare the model's calibrated f0 with
       the f0 that ``cal`` measures at the transistors' own held code, at
       each corner, and print the larger difference as
       ``model.f0_agree_pct``.
     - Open until the model exists (``model`` in ``signoff/pending``).
     - open
