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
     - built. f0 met at every corner with the extracted core (+0.67, +2.14 and +0.34 %); compression 0.78 to 1.49 % (``ota_gm``, schematic)
   * - R2
     - At slow_cold X and Y swing 0.23 to 1.39 V during the search; a
       follower that clips there moves f0 by 0.6 to 1.7 %.
     - high
     - Complementary weak-inversion input pairs and a class-AB output in
       the Y-to-X follower; the OTA's O- output without cascodes.
     - ``cal`` prints the X and Y extremes of the search at every corner;
       ``cal.f0_err_pct`` at slow_cold.
     - fixed. X and Y reach 0.28 to 1.33 V at slow_cold in ``cal``; the follower's gain at 0.58 V peak is within 0.14 % (row ``follower_gain``, see L4)
   * - R3
     - A plain mirror input at W cannot meet input impedance, noise and
       current together (5.1 pA/rtHz at 1 kohm, or 4 degrees of input
       phase at 1.5 pA/rtHz).
     - high
     - Regulated common-gate input, loop broken at WA/WG with its own
       phase-margin row.
     - ``pm.input_pm_deg``; ``cal.noise_pa``.
     - fixed. ``pm.input_pm_deg`` 71 to 81 deg with the extracted core; input impedance 300 to 480 ohm at 1 MHz (FTFN block runs)
   * - R4
     - The search holds the last code below 1 MHz, so f0 can sit a whole
       step low (2 % at code 0).
     - high
     - A half unit in the tail DAC is turned on with done.
     - Logic sequence test (held state has the half unit on);
       ``cal.f0_err_pct``.
     - fixed. The logic bench around the model (``logic.failures`` 0 over 76 cases) sweeps six targets
       across the steps at codes 0, 19, 31 and 62 with two uneven laws and holds each within the
       larger part of the step that the half unit leaves, and within a full step without it; f0 met at
       every corner with the extracted core
   * - R5
     - The staircase's 7th and 9th harmonics add 2.3 to 2.9 mV at the
       strobe and hold f0 low by up to 0.5 %.
     - medium
     - A designed comparator threshold of about +2.6 mV.
     - ``offset.offset_mv`` (mean is the designed threshold, sigma is
       judged). Sizing by the model is open.
     - fixed. The model sizes the threshold at 3.10, 3.01 and 3.18 mV at tt, slow_cold and fast_hot
       (``model`` bench, extracted core) against the built +2.65 mV mean (offset bench, tt), which
       leaves under 0.5 ns at the strobe
   * - R6
     - A tail DAC cannot give both a 2 % step and a 0.76 to 1.40 span unless
       gm is proportional to the tail current, and a pre-trim figure read
       at code 100000 shows an offset rather than a spread.
     - high
     - Segmented OTA of R1; 25 base units, nominal code 19, which is also
       the reset code.
     - ``cal.f0_pretrim_err_pct``; ``ota_gm`` gm per code.
     - fixed. The model bench gives f0(0)/f0(19) 0.750 and f0(63)/f0(19) 1.416 with a largest step
       of 2.01 % at tt (.ac of the extracted core 0.752 and 1.418); gm per unit at codes 0 and 63 is
       within 1.03 % of code 19's at every corner (row ``ota_gm_per_unit``); the reset code's f0 is
       -2.84 % at tt (X1)
   * - R7
     - The loop's excess phase narrows the bandwidth by f0 a radian; a
       follower with 1.4 degrees of lag gives 377 kHz at slow_cold.
     - high
     - Rlead in series with C2 cancels the lag; RC bandwidth aimed at
       490 kHz.
     - ``bw.bw_khz`` at every corner; ``pm`` prints the closed follower's
       phase at 1 MHz.
     - fixed. ``bw.bw_khz`` 430 to 561 kHz with the extracted core, and 398 to 631 kHz at -40 and 85 C and 1.62 and 1.98 V (row ``bw_supply_temperature``), with C1 raised to 8.8 pF after 666 kHz at ff, 1.98 V, -40 C; the closed follower lags 2.0 to 2.5 deg at 1 MHz
   * - R8
     - The f0 error budget was sized at tt, where 1 % of f0 is 8 mV at the
       strobe, but at fast_hot it is 5.5 mV.
     - high
     - Budget sized at fast_hot: comparator sigma by design 1.2 mV,
       reference and kickback 1 mV, skew 1 ns.
     - ``offset.offset_mv`` sigma; ``cal.f0_err_pct`` at fast_hot. The
       200-seed calibration runs are open.
     - built. Comparator sigma 0.99 mV; f0 -0.32 % at fast_hot with the extracted core; the 200-seed
       runs are recorded by ``make mismatch`` (model with transistor draws, see the README)
   * - R9
     - The OTA noise line used the tt divisor; at fast_hot the noise sum
       was 3.2 pA/rtHz against a 2.85 budget.
     - medium
     - Noise table sized at fast_hot.
     - ``cal.noise_pa`` at every corner.
     - open. ``cal.noise_pa`` 5.2 to 6.9 pA/rtHz with the extracted core against 3.5 (listed, see L1)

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
     - open. 1:1 mirrors built, but noise is 5.2 to 6.9 pA/rtHz (listed, see L1)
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
     - open. The source node reaches 0.057 V at slow_cold against 0.15 V (listed, see L3)
   * - S3
     - Calibrated f0 and bandwidth are judged only on schematics. 0.7 pF
       more at Z than estimated takes the slow_cold bandwidth to about
       376 kHz while the schematic row still passes.
     - high
     - The core's configuration of kind analog will run ``bw`` and ``cal``
       with the extracted core at every corner, to the same limits.
     - Open until the core is drawn (``core-layout`` and
       ``extracted-core-rows`` in ``signoff/pending``).
     - fixed. Core is drawn; every bench of the whole circuit simulates its extracted netlist, and the follower's phase margin is judged on core alone (74 to 85 deg)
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
     - The model bench also compares the model's calibrated f0 with
       the f0 that ``cal`` measures at the transistors' own held code, at
       each corner, and prints the larger difference as
       ``model.f0_agree_pct``.
     - ``model.f0_agree_pct`` (locked row).
     - fixed. The larger difference is +0.03, -0.11 and +1.58 % at tt, slow_cold and fast_hot
       (``model`` bench, extracted core). At fast_hot the model holds code 8 and the transistors
       code 7 (note on the model's held code at fast_hot)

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
     - open (listed, see L1). The OTA with its tail gives 4.9 to 6.4 pA/rtHz of the input noise with the extracted core
   * - C2
     - Each source node follows its own gate, so at Z's trough (0.70 V at
       slow_cold) the A-side tail node falls to 0.07 to 0.12 V and the
       large-signal gm moves by up to 1.3 %.
     - high
     - Raise VREF to about 1.05 V at 1.62 V, and switch the sinks at their
       gates (as built).
     - Row ``tail_headroom``; ``ota_gm`` prints the compression at 0.22 V
       peak.
     - open (listed, see L3). 0.057 V at slow_cold; compression 0.78 to 1.49 %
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
     - fixed in the FTFN and the tail reference (filters shorted while PRE); bias share 0.47 to 0.88 pA/rtHz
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
     - built. Output conductance 1.1 uS against 0.6 uS; ``bw.bw_khz`` 520 kHz at fast_hot is within the limit
   * - C7
     - The supply plan was misadded (0.34 mA rather than 0.30), and the
       tone DAC's bias keeps flowing after done.
     - low
     - Re-tallied from the run.
     - ``cal.idd_ua`` at tt.
     - fixed. ``cal.idd_ua`` 342 uA at tt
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
     - fixed. PMOS wells on the filtered node; ``startup.settle_us`` 13.2 us at slow_cold
   * - C10
     - The filter resistors' own noise is missing from the noise budget,
       about 0.3 pA/rtHz a sink at fast_hot, which uses most of the margin
       if the W and Z sinks share a line.
     - low
     - Add the line to the budget, or give the sinks separate lines.
     - ``cal.noise_pa`` at fast_hot.
     - open

Review of the first landing
---------------------------

The first transistor cut was read as netlists and waveforms at the three corners, and the
revised OTA plan was then worked by hand by a reviewer who had the specification, the plan and
the measured figures. Findings L1 to L7 come from the runs and V1 to V4 from that reviewer. The
status column gives the runs of the current product, whose core is drawn and extracted (see the
results in the README), unless it names the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - L1
     - Noise is 7.6, 6.6 and 8.4 pA/rtHz at tt, slow_cold and fast_hot against 3.5. At the
       held code at tt the OTA and its tail DAC hold 87 % of the power.
     - high
     - C2 of 20 pF, a shared tail at the Rs midpoint, a linear range near 0.3 V and segmented
       degenerated mirrors.
     - ``cal.noise_pa`` at every corner with the shares ``cal.noise_ota_pa``,
       ``noise_cf_pa``, ``noise_follower_pa``, ``noise_bias_pa`` from the same .noise run;
       the ``noise`` bench at the reset code.
     - open (listed with the product's figure after three recorded attempts). The second
       attempt reached 2.91 and 2.51 pA/rtHz at tt and slow_cold on the schematic and the third
       2.77, 2.36 and 3.36 on the extracted core, but both moved the calibrated f0 past 3 %
       (notes on the OTA revision for noise and on the calibration setting of the current
       follower). The product keeps the first cut's OTA with the shared tail.
   * - L2
     - The bandwidth moves with the code: 456, 490 and 562 kHz at codes 0, 19 and 63 at tt,
       because Rlead's damping follows gm while one shared mirror's lag does not.
     - high
     - Mirrors at constant current density (segmented), poles above 30 MHz, Rlead to match.
     - A project row on the ``bw`` bench, the bandwidth at codes 0 and 63 within 5 % of the
       reset code's.
     - fixed by sizing, with the shared mirror kept. Rlead's damping follows gm while the shared
       mirror's lag takes away a nearly constant damping, so Rlead is now 200 ohm, C1 8.8 pF
       and C2 10.3 pF (note on the bandwidth against code). Row ``bw_code_spread``: -2.5, -2.0
       and -2.0 % at tt, slow_cold and fast_hot on the extracted core. The segmented mirrors of
       the second and third attempts gave +1.4, +4.4 and -4.6 % on the schematic and +3.4,
       +6.5 and -10.0 % extracted.
   * - L3
     - The OTA tail node reaches 0.128 V at Z's trough at slow_cold against 0.15 V.
     - high
     - Deep-n-well pair with its body on its sources at VREF = 0.57 VDD.
     - Row ``tail_headroom``.
     - open (listed after three recorded attempts). 0.057 V at slow_cold with the first-cut
       pair and the revised bias (``ota_gm``, schematic). On the first-cut pair, the body on its
       own source gave 0.070 V, a low-Vt pair 0.120 V and a low-Vt pair at twice the width
       0.131 V, because the midpoint tail sits one Rs drop below the sources (note on the OTA
       tail headroom at slow_cold). A deep-n-well nfet was drawn and extracted on its own with
       its body on its own net (note on the deep n-well trial). The deep-n-well pair of the
       second and third attempts gave 0.157 and 0.164 V at slow_cold, but it is not in the
       product.
   * - L4
     - The follower's gain of the fundamental at 0.58 V peak is 0.3 to 1.7 % off its
       small-signal value, from a dip where the NMOS pair comes back on.
     - medium
     - Handover switches steer each idle tail into its own fold nodes in equal halves, so the
       fold currents stay constant (note on the follower handover).
     - Row ``follower_gain`` from the ``follower`` bench at every corner; the planted fault
       that wires the switch to one side.
     - fixed. -0.08, -0.14 and -0.03 % (schematic FTFN); the fault gives 11 to 22 %.
   * - L5
     - The current follower gives 1.6 pA/rtHz, the bias block 1.0 and the tail reference 1.0,
       against 1.3 and 0.4 in the budget.
     - medium
     - Harder filtering of the FTFN's bias lines and the tail reference's gate line, the
       fold source's degeneration kept.
     - The noise shares printed by ``cal`` at fast_hot.
     - open. At fast_hot the current follower gives 1.51, the follower with Rlead 1.13 and the
       bias 0.80 pA/rtHz (extracted core, held code). The fold source's resistor alone is
       1.19, limited by Z's peak at slow_cold.
   * - L6
     - IBO sits at 0.22 V at slow_cold, below its port window, and the O- conductance is
       1.1 uS against 0.6.
     - low
     - Re-size the cascode bias diode and the O- devices in the new OTA.
     - ``ota_gm`` prints ``gout_us`` at every corner.
     - open. The second attempt put IBO inside its window but had 2.5 to 6.2 uS; the product
       has 1.1 uS.
   * - L7
     - The search runs 19, 32, 16, 24, 28, 26, 25, 24 at tt and done rises 44.1 us after
       release, 3.9 us inside the 48 us limit, so the sequence can't grow.
     - low
     - Keep the quiet wait and six periods a bit.
     - ``cal.cal_time_us``.
     - met. 44.1 us at every corner.
   * - V1
     - With one shared mirror the fixed resistors drop 0.38 times as much at the fast_hot
       held code as at the slow_cold one, so NEF is 9 to 12 there and the total 3.4 to 4.0
       pA/rtHz.
     - high
     - A mirror for each segment, so the drop is the same at every code.
     - The noise shares at fast_hot; ``ota_gm`` prints each mirror's drop at codes 0, 19 and
       63.
     - open. Built in the second attempt, whose drops agreed to 0.1 mV at codes 0, 19 and 63;
       its OTA alone was still 2.7 to 2.8 pA/rtHz at fast_hot (NEF near 8).
   * - V2
     - Raising VREF to 0.62 VDD takes 0.08 V from the current follower's fold source, leaving
       1.6 to 1.8 pA/rtHz at fast_hot.
     - high
     - Keep VREF at 0.57 VDD and give the tail its headroom with a deep-n-well pair.
     - ``tail_headroom``; the current follower's noise share.
     - built for VREF (0.57 VDD, current follower 1.51 pA/rtHz at fast_hot); the headroom
       stays open with L3.
   * - V3
     - With a 0.3 V linear range the compression under the tone is about 3 % at every corner,
       and one comparator threshold leaves 0.45 % at slow_cold and fast_hot.
     - medium
     - Boost the tail reference by the mean compression during the search and remove the
       boost with H.
     - ``ota_gm`` prints the compression at each corner's search amplitude; ``cal.f0_err_pct``.
     - open. In the second attempt the compression was 3.4, 5.5 and 0.3 % at tt, slow_cold
       and fast_hot, not near-equal, and the boost gave 1.4 to 1.9 % of gm, because a
       degenerated pair's gm moves with about a quarter of its tail current. f0 came out
       +2.4 and +3.7 % at tt and slow_cold, which is why the attempt was not taken. The third
       attempt halved the tone on Z, which brought the loss to 0.75, 1.10 and 0.13 % against a
       boost of about 0.4 %, yet f0 came out 3.4 to 6.0 % high from a term that was not traced
       (review of the third noise attempt, C6). The model now sizes the boost for the first-cut OTA
       from ``ota_gm``'s compression at each corner's search amplitude: a gm ratio of 1.0087, 1.0200
       and 1.0092 at tt, slow_cold and fast_hot (``model`` bench). No boost is built.
   * - V4
     - A higher VREF puts X at 0.87 V at slow_cold, so the search's swing runs to 1.45 V.
     - medium
     - VREF stays at 0.57 VDD.
     - ``cal`` prints the X and Y extremes of the search.
     - met. X stayed between 0.28 and 1.33 V at slow_cold.
   * - X1
     - The drawn core adds capacitance at Z and Y that the schematic's estimates missed. At
       the reset code f0 is -13.5 % at tt and -26.9 % at slow_cold, so the search at
       slow_cold holds code 60 of 63 and f0 lands +2.14 %, with little range left.
     - high
     - Re-size C1's and C2's MIM for the extracted capacitance, so that the reset code
       centres f0 at tt again.
     - ``cal.f0_pretrim_err_pct`` and ``cal.held_code`` at every corner.
     - fixed. C1's MIM is 10.45 pF, C2's 8.5 pF and Rlead 1.96 kohm. The reset code is now
       +0.5, -14.9 and +21.4 % at tt, slow_cold and fast_hot, and the search holds codes 19, 37
       and 5 (``cal``, extracted core). With C1 at 8.8 pF, C2 at 10.3 pF and Rlead at 200 ohm
       (L2, R7) the reset code gives -2.84, -17.5 and +16.9 % and the search holds 22, 42 and 7.

Review of the changed plan
--------------------------

The plan as built differs from the architecture in five places: the revised OTA is not in the
product (its compression under the tone moved f0 past 3 %), the follower's handover steers
each idle tail into its own fold nodes, the FTFN's bias lines are filtered harder, core is
drawn and simulated extracted, and the calibration bench is allowed 90 minutes. The changed
plan was given, with the specification and the measured figures, to a reviewer who had no part
in it and worked it by hand. Its findings:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - P1
     - The product misses the noise row at every corner (5.95, 5.17 and 6.86 pA/rtHz). With a
       silent OTA the other parts still give 2.37 pA/rtHz at fast_hot, which leaves the OTA
       2.58 against its 6.43, and doubling C2 alone reaches only about 4.5.
     - high
     - Take the 20 pF, 256 uS OTA only once its compression under the tone is cured (P2, V3);
       keep the row listed until then.
     - ``cal.noise_pa`` at the held code with the extracted core.
     - open (listed after three recorded attempts). The third, the current follower's
       calibration setting with the 20 pF OTA, met the noise row on the extracted core but
       held f0 3.4 to 6.0 % high (review of the third noise attempt).
   * - P2
     - At slow_cold the search holds code 60 where a small-signal lock would hold 56, a bias
       of +2.2 to +2.8 % from the OTA's compression. A 2 mV comparator sigma moves f0 by
       0.18 %, so the worst of 200 seeds can land at 2.8 to 3.4 %.
     - medium
     - Keep the OTA's source node above 0.15 V at the slow_cold trough (L3), and resize C1
       and C2 for the extracted capacitance (X1).
     - A short fixed-seed mismatch run of the calibration at slow_cold; the 200-seed record.
     - open (the 200-seed record runs at tt and fast_hot, not at slow_cold). With C1 and C2 resized
       (X1) slow_cold held code 37 and f0 landed +1.57 %. With Rlead and C1 made smaller for the
       bandwidth over the codes (L2) and C1 sized for the band at the supply and temperature
       ends (R7) it holds 42 and lands +2.28 %, so the margin for mismatch is smaller.
   * - P3
     - A model without the OTA's gm under the tone holds code 56 at slow_cold and -0.2 to
       -0.4 %, against +2.14 % on transistors, so the model's agreement row would fail.
     - medium
     - The model takes the OTA's gm at the tone's amplitude from a block bench at each corner
       and uses it in its search.
     - ``model.f0_agree_pct`` at every corner.
     - open (the model is listed)
   * - P4
     - The calibration transient takes 38 minutes of CPU a corner, so one corner alone
       exceeds the 30-minute aim of CI, and three corners in series would pass the bench's
       90 minutes.
     - medium
     - Start the search from an operating point saved with reset held, with power-up shown by
       its own bench, and keep the corners in parallel.
     - The clean-clone run of ``.ci/run``.
     - open. The search starts from the operating point with reset held (power-up stays with
       the ``startup`` bench), runs with trapezoidal steps of up to 20 ns, and the THD run is 17
       periods long. The calibration transient then takes about 21 minutes a corner beside the
       other benches, and both configurations run side by side. The clean-clone run of
       ``.ci/run`` took 28 minutes (47 before). The model bench now runs the transistors' own
       calibration at every corner beside ``cal``'s, and the clean-clone run with the model,
       the logic bench and the flow took 46 minutes, with each calibration at 25 to 40 minutes
       a corner while six run at once.

Review of the third noise attempt
---------------------------------

The third attempt on the noise row builds the revised OTA and lowers the tone's swing on Z
during the search (note on the calibration setting of the current follower). Its plan was
reviewed twice, each time by a reviewer who had only the specification and the changed plan
and worked it by hand. The first version halved the tone DAC's unit current (T1 to T11). The
second kept the tone DAC and gave the current follower a calibration setting that passes half
of the tone to Z (C1 to C8). The attempt missed the calibrated f0 at every corner on the
extracted core (+6.03, +5.54 and +3.36 %), so it is not in the product, and every status below
refers to the attempt, not to the product.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - T1
     - With the tone halved the f0 budget sums to 3.7 % at fast_hot, because the comparator
       offset, kickback and the low-pass reference count double in percent of f0.
     - high
     - Trim the comparator offset or lower its sigma to 0.5 mV, hold kickback to 0.5 mV.
     - ``cal.f0_err_pct`` at fast_hot; the 200-seed record.
     - confirmed in kind. The calibrated f0 missed at every corner.
   * - T2
     - A 1.4/1 boost gave 1.02, 0.93 and 1.19 % of gm against a loss of 0.70, 1.08 and -0.05 %,
       so fast_hot is left 1.24 % of gm low.
     - high
     - A flat boost of about 0.5 % of gm.
     - ``ota_gm`` at every corner.
     - fixed in the attempt. The boost device is 1.4/2, giving 0.41, 0.41 and 0.39 %.
   * - T3
     - A 5 uA tone departs from the specification's 10 uA peak.
     - high
     - Keep the tone DAC and lower the swing elsewhere, or widen the OTA's linear range.
     - The tone DAC's peak current.
     - fixed in the attempt by the current follower's calibration setting.
   * - T4
     - A 0.99 mV comparator sigma is 1.08 % of f0 at 3 sigma at fast_hot with the tone halved,
       and 30 samples at tt bound it only to 1.33 mV.
     - medium
     - Lower the sigma or trim the offset before the search, and run the offset at every
       corner with more samples.
     - ``offset`` at every corner.
     - open, not built.
   * - T5
     - The boost figure implied a half unit of 0.19 units.
     - medium
     - Make the half unit exactly half a unit.
     - gm with only the half unit toggled.
     - not confirmed. Two unit sinks in series for the half unit moved the boost figure by
       0.02 %, so the half-width sink was not the cause. The figure went from 1.55 to 1.02 %
       when the boost device went from 3.8 to 1.4 um, not in proportion to its width, which
       was not traced further.
   * - T6
     - A 1 mV kickback and the low-pass reference's settling after an MSB step now cost up to
       0.36 % of f0.
     - medium
     - Hold kickback to 0.5 mV and budget the reference's settling.
     - The comparator bench with its loads; Z's DC across an MSB step.
     - open, not built.
   * - T7
     - The comparator's noise is not in the budget.
     - medium
     - Estimate it from .noise and add it to the model.
     - The comparator .noise estimate at fast_hot.
     - open (the model is listed).
   * - T8
     - Tone DAC units at W/L = 4/2 and half the current are about four times slower.
     - medium
     - Switch at the drain, or measure the delay.
     - The tone's phase against the clock.
     - withdrawn with T3. The calibration setting keeps the tone DAC's units.
   * - T9
     - Noise at fast_hot was not shown for the revised OTA.
     - medium
     - Run .noise at the held code at fast_hot.
     - ``cal.noise_pa`` at fast_hot on the extracted core.
     - run. 2.77, 2.36 and 3.36 pA/rtHz at tt, slow_cold and fast_hot on the extracted core,
       at the held code.
   * - T10
     - The 30 samples centre the comparator near +1.6 to +1.7 mV, above the designed +1.3 mV.
     - low
     - Report the threshold at each corner and trim L to it.
     - The threshold on nominal devices at every corner.
     - open, not built.
   * - T11
     - X and Y should swing about twice Z at f0, not 2.9 times.
     - low
     - Recheck the figure.
     - .ac of X against Z at f0.
     - open. The 2.9 came from the architecture's ratio of 0.58 to 0.2 V and was not measured.
   * - C1
     - The budget with Z's tone halved sums to about 3.5 % at fast_hot.
     - high
     - Trim the comparator offset at reset, or add a seventh bit with a quarter unit.
     - A calibration at fast_hot over mismatch seeds.
     - confirmed in kind (f0 missed at every corner).
   * - C2
     - The comparator sigma was measured at tt only.
     - medium
     - Budget with its upper bound, or trim.
     - ``offset`` at every corner.
     - open, not built.
   * - C3
     - A threshold made by a length ratio does not track the harmonics over the corners.
     - medium
     - Derive the threshold from a current, if its residual exceeds 0.3 mV.
     - The threshold at every corner.
     - open, not built.
   * - C4
     - The copy of the Z cascode adds 0.12 pF on the fold node, about 0.4 ns of lag during the
       search (+0.06 to +0.12 % of f0).
     - low
     - Carry it in the budget.
     - Phase from W to Z with CAL high.
     - open. Too small to explain the miss.
   * - C5
     - When CAL rises, 5.5 uA leaves Z as a step, and the 20 kHz reference carries up to
       0.46 mV of it into the first bits.
     - medium
     - Raise CAL before the tone and hold the low-pass fast for about 5 us.
     - The reference node in a fast_hot transient.
     - open, not built.
   * - C6
     - Once quantization and boost are taken out, the trial with the tone DAC halved still read
       f0 1.0 % high at tt and 2.6 % at slow_cold, much as the plan at the full tone did. A
       voltage error would have doubled, so the term behaves as a delay of 10 to 18 ns.
     - high
     - Separate the terms before calling the budget closed.
     - A calibration with the code forced to f0 = 1 MHz, recording the strobe-to-crossing time
       and the voltage at the strobe.
     - open. The attempt held f0 3.4 to 6.0 % high at every corner, the largest error of the
       three attempts. The term was not separated.
   * - C7
     - The copy's drain sits near VSS and the Z cascode's near VREF, so Z gets about 43 % of
       the fold current.
     - low
     - Tie the copy's drain near VREF, or budget the ratio.
     - .op with CAL high.
     - not measured with .op. Z carried 0.081 to 0.087 V peak in the last bits of the
       search, against 0.086 to 0.11 V planned.
   * - C8
     - The CAL edge kicks the filtered cascode line by about 7 mV.
     - low
     - None unless it is still 2 mV off at the first decision.
     - VBC in the calibration transient.
     - open, not probed.
