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
     - built. f0 met at every corner in the CI run (-1.28 to +0.67 %); compression 0.65 to 0.86 % against the 0.7 % target (``ota_gm``, schematic)
   * - R2
     - At slow_cold X and Y swing 0.23 to 1.39 V during the search; a
       follower that clips there moves f0 by 0.6 to 1.7 %.
     - high
     - Complementary weak-inversion input pairs and a class-AB output in
       the Y-to-X follower; the OTA's O- output without cascodes.
     - ``cal`` prints the X and Y extremes of the search at every corner;
       ``cal.f0_err_pct`` at slow_cold.
     - built in part. X and Y reach 0.28 to 1.33 V at slow_cold in ``cal``; the follower is class A, and its gain at 0.58 V peak is 0.3 to 1.7 % off against 0.2 % (FTFN block runs), open
   * - R3
     - A plain mirror input at W cannot meet input impedance, noise and
       current together (5.1 pA/rtHz at 1 kohm, or 4 degrees of input
       phase at 1.5 pA/rtHz).
     - high
     - Regulated common-gate input, loop broken at WA/WG with its own
       phase-margin row.
     - ``pm.input_pm_deg``; ``cal.noise_pa``.
     - fixed. ``pm.input_pm_deg`` 67 to 78 deg; input impedance 297 to 464 ohm at 1 MHz (FTFN block runs)
   * - R4
     - The search holds the last code below 1 MHz, so f0 can sit a whole
       step low (2 % at code 0).
     - high
     - A half unit in the tail DAC is turned on with done.
     - Logic sequence test (held state has the half unit on);
       ``cal.f0_err_pct``.
     - fixed. The held state has the half unit on (logic test); f0 met at every corner
   * - R5
     - The staircase's 7th and 9th harmonics add 2.3 to 2.9 mV at the
       strobe and hold f0 low by up to 0.5 %.
     - medium
     - A designed comparator threshold of about +2.6 mV.
     - ``offset.offset_mv`` (mean is the designed threshold, sigma is
       judged). Sizing by the model is open.
     - built. Threshold mean +2.65 mV, sigma 0.99 mV over 30 seeds at tt; sizing by the model is open
   * - R6
     - A tail DAC cannot give both a 2 % step and a 0.76 to 1.40 span unless
       gm is proportional to the tail current, and a pre-trim figure read
       at code 100000 shows an offset rather than a spread.
     - high
     - Segmented OTA of R1; 25 base units, nominal code 19, which is also
       the reset code.
     - ``cal.f0_pretrim_err_pct``; ``ota_gm`` gm per code.
     - fixed. gm 71.7, 127 and 255 uS at codes 0, 19 and 63 at tt (``ota_gm``); ``cal.f0_pretrim_err_pct`` -5.1 % at tt
   * - R7
     - The loop's excess phase narrows the bandwidth by f0 a radian; a
       follower with 1.4 degrees of lag gives 377 kHz at slow_cold.
     - high
     - Rlead in series with C2 cancels the lag; RC bandwidth aimed at
       490 kHz.
     - ``bw.bw_khz`` at every corner; ``pm`` prints the closed follower's
       phase at 1 MHz.
     - fixed on the schematic. ``bw.bw_khz`` 428 to 560 kHz; the closed follower lags 1.8 to 2.1 deg at 1 MHz, cancelled in part by Rlead (1.67 kohm); extracted check open (S3)
   * - R8
     - The f0 error budget was sized at tt, where 1 % of f0 is 8 mV at the
       strobe, but at fast_hot it is 5.5 mV.
     - high
     - Budget sized at fast_hot: comparator sigma by design 1.2 mV,
       reference and kickback 1 mV, skew 1 ns.
     - ``offset.offset_mv`` sigma; ``cal.f0_err_pct`` at fast_hot. The
       200-seed calibration runs are open.
     - built. Comparator sigma 0.99 mV; f0 -1.28 % at fast_hot; the 200-seed runs are open
   * - R9
     - The OTA noise line used the tt divisor; at fast_hot the noise sum
       was 3.2 pA/rtHz against a 2.85 budget.
     - medium
     - Noise table sized at fast_hot.
     - ``cal.noise_pa`` at every corner.
     - open. ``cal.noise_pa`` 6.6 to 8.4 pA/rtHz against 3.5 (listed)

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
     - open. 1:1 mirrors built, but noise is 6.6 to 8.4 pA/rtHz (listed, see C1)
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
     - open. Split tails built; the source node reaches 0.128 V at slow_cold against 0.15 V (listed, see C2)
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
     - fixed. The logic sequence test passes, and ``cal.cal_time_us`` is 44.1 us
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

Changes to the plan
-------------------

Building the blocks changed the plan in seven places:

1. Every OTA segment has split half-current tails with its degeneration
   resistor between the two sources, so the resistor drops no DC voltage
   (S2). The OTA and its tail DAC have an A and a B tail port a segment.
2. The OTA's output mirrors copy at 1:1 (S1).
3. After reset release the logic waits eight tone periods with PRE on
   before the first trial (S4).
4. The top drops RSTN, which only the logic uses, and gains CMP, the phase
   detector's output to the logic.
5. The bias block sinks 5 uA from each bias port, and each receiving block
   takes it on a PMOS diode.
6. The logic raises cmp_en only in step 0 of the last three tone periods of
   each bit.
7. PRE reaches the FTFN, whose bias-line filters are shorted while PRE is
   high (see the note on the FTFN bias filters and power-up). Core and FTFN
   gained a PRE port.

The changed plan was reviewed in the same way as the first one, by a
reviewer who had only the specification and the changed plan. Changes 1 to
6 were reviewed together and change 7 on its own. The findings:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - C1
     - The split-tail sinks make noise that no longer cancels as common
       mode. A unit segment with plain mirrors gave 27 times 4kT Gm at the
       output at fast_hot, which scales to about 7 pA/rtHz for the OTA
       against its 2.4 share.
     - high
     - Not yet chosen. Candidates are one shared tail a segment with a
       higher VREF, degenerated mirrors, and a larger C2 at more current.
     - ``cal.noise_pa`` at every corner; the ``ota_gm`` bench prints the
       OTA's input noise.
     - open (listed). The OTA alone gives 70 to 72 nV/rtHz at its input (``ota_gm``)
   * - C2
     - Each source node follows its own gate, so at Z's trough (0.70 V at
       slow_cold) the A-side tail node falls to 0.07 to 0.12 V and the
       large-signal gm moves by up to 1.3 %.
     - high
     - Raise VREF to about 1.05 V at 1.62 V, and switch the sinks at their
       gates (as built).
     - Row ``tail_headroom``; ``ota_gm`` prints the compression at 0.22 V
       peak.
     - open (listed). 0.128 V at slow_cold; compression 0.65 to 0.86 %
   * - C3
     - A mismatch between a segment's A and B sinks is an input offset of
       delta Rs/2, which moves Z's DC with every trial code by 0.6 mV
       sigma while the low-pass reference lags.
     - medium
     - Larger sinks, or a shared tail, with a budget line.
     - The 200-seed calibration at fast_hot (open).
     - open
   * - C4
     - The bias line's own noise (the bias block's NMOS mirror) reaches the
       current follower's sources, 6.4 pA/rtHz at fast_hot without a
       filter.
     - high
     - RC filters on the receiving gate lines, shorted while PRE is high.
     - ``cal.noise_pa``; ``startup.settle_us``.
     - fixed in the FTFN (filters of 1 Mohm and 5 pF, shorted while PRE); the OTA tail DAC lines are not filtered yet
   * - C5
     - After a transient, ngspice finds a new operating point from the
       sources at time zero, so an .ac after the search would see the
       reset code.
     - medium
     - The ``cal`` bench runs .ac, .noise and THD in a second deck with the
       held code applied through the blocks' own input inverters, and
       prints the code it used.
     - ``cal.held_code``.
     - fixed
   * - C6
     - Without cascodes, 33 uA in each O- branch gives 1.3 to 3.5 uS of
       output conductance, which adds 21 to 56 kHz of bandwidth and takes
       fast_hot past 660 kHz.
     - medium
     - Low-Vdsat PMOS cascodes (as built).
     - ``bw.bw_khz`` at fast_hot; ``ota_gm.gout_us``.
     - built. Output conductance 1.1 uS against 0.6 uS; ``bw.bw_khz`` 560 kHz at fast_hot is within the limit
   * - C7
     - The supply plan was misadded (0.34 mA rather than 0.30), and the
       tone DAC's bias keeps flowing after done.
     - low
     - Re-tallied from the run.
     - ``cal.idd_ua`` at tt.
     - fixed. ``cal.idd_ua`` 306 uA at tt
   * - C8
     - The plan did not say on which edge the votes are read; read on the
       edge that raises cmp_en, each bit's first vote is the previous
       bit's last decision.
     - low
     - The logic reads the comparator on the rising edge that ends step 0.
     - Logic sequence test (comparator that changes on the falling edge,
       one wrong vote in three).
     - fixed
   * - C9
     - At slow_cold a minimum transmission gate is weaker than the 1 Mohm
       it shorts for line voltages between 0.76 and 0.93 V (up to 4 Mohm at
       0.85 V), because Vtn with body effect plus Vtp nearly equals 1.62 V.
       A line that sits there settles slowly at power-up.
     - medium
     - Keep every filtered line outside 0.70 to 1.00 V at slow_cold, or use
       a single-type switch with overdrive there.
     - ``startup.settle_us`` at slow_cold.
     - fixed. PMOS wells on the filtered node; ``startup.settle_us`` 7.8 us at slow_cold
   * - C10
     - The filter resistors' own noise is missing from the noise budget,
       about 0.3 pA/rtHz a sink at fast_hot, which uses most of the margin
       if the W and Z sinks share a line.
     - low
     - Add the line to the budget, or give the sinks separate lines.
     - ``cal.noise_pa`` at fast_hot.
     - open
