.. ============================================================================
.. design_review.rst    Findings of the plan's review and what covers them
.. ============================================================================

Design review findings
======================

1 Findings of the plan's review
-------------------------------

The review of the plan ("Design review of the architecture", section 1) raised
twelve findings. The table below gives, for each, the failing case, its
severity, the fix that the project carries or the reason for none, and the
test or run that covers it. Where that test or run is not built yet, the row
says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The kit reports cgg and cgd without overlap, so a table of cgg alone
       puts a 770 fF input at 140 fF and S11 first fails in sign-off.
     - high
     - Tables store Cgg = cgg + cgsol + cgdol and Cgd = cgd + cgdol, and
       the drain side as Cdd = cdd + cjd + cgdol and Cdg = cdg + cgdol.
     - tests/tables.test, tables-build-1, -2, -5 and -7, which compare one
       table point with an .ac run that reads each capacitance from an
       imaginary terminal current.
   * - R2
     - Stage 1 at 3 mA and 300 fF cannot meet S11 and NF together.
     - high
     - Stage 1 carries 3.95 mA in a 107 um NMOS and a 99 um PMOS at
       commit cd4542b, R2 is 8.0 kohm so that the input resistance of
       stage 2 lifts the stage-1 loop gain, and the input budget counts
       gate, overlap, Miller and plate capacitance.
     - The s11 and nf rows of sign-off at every corner, and section 5 of
       the report of ``make size``, which prints the sizer's point at
       slow_hot with its S11 and NF margins after the wiring and sample
       allowances.
   * - R3
     - The 50 ohm source of .noise sits at the corner temperature, so NF
       reads low at 85 C and high at -40 C.
     - medium
     - The source is the noiseless z0 of port 1, and NF is referred to
       290 K at every corner.
     - tests/rf.test, a matched 6 dB pad through the netlisted testbench,
       whose NF at 27 C is compared with the hand value 6.133 dB.
   * - R4
     - A clean design fails s11 and s12 as printed, because a figure that
       meets a lone max only by being negative fails.
     - high
     - The rf bench lists s11_max_db and s12_max_db in as_printed.
     - The s11 and s12 rows of sign-off, and the fault r1_past_break, which
       sets R1 to 1.5 times the value at which the sizer predicts that S11
       reaches -10 dB and must fail spec:s11.
   * - R5
     - An input capacitor of 15 pF is over the MIM.g limit, and 25 pF would
       put about 150 fF of plate on IN.
     - high
     - IN is DC-coupled and the board holds the DC block, which lives only in
       the testbenches. A capacitor above 5625 um2 is repeated instances
       (C7 is two).
     - The kit's full DRC deck in sign-off, the MIM.g check of the sizes
       reader (tests/sizes.test), the split of the sizer (tests/lna.test,
       lna-mim-area and lna-mim-farad) and section 2 of the report of
       ``make size``, which gives the parts of each gate node.
   * - R6
     - A gate coupling capacitor of 21 fF passes only 6 to 17 % of the
       signal into a gate of 100 to 300 fF.
     - high
     - Each gate coupling capacitor is sized so that its divider with the
       gate, Miller part included, loses at most 1 dB at typical, and Rb is
       kept in the simulated input resistance and noise.
     - The sizer sets each gate capacitor to eight times its gate, Miller
       part at 0.7 GHz and plate included, at cap bcs. tests/lna.test,
       lna-stage-divider, checks the divider of the model against a hand
       calculation, and the lna-agreement tests compare the predicted gain
       with ngspice on the sized schematic at every band point.
       tests/sizer.test, sizer-divider-side, checks each printed capacitor
       side against the divider times its printed load at cap bcs.
   * - R7
     - In sleep the signal nodes sit near VDD, so each wake steps them by
       0.6 V, and at Rb Cc of 20 ns a gate is still 40 mV low after 100 ns.
     - medium
     - The sizer sets each Rb so that Rb Cc is 7.0 ns at slow_hot, the corner
       of the largest product, which is 5.7 to 5.8 ns at typical. The wake
       bench takes a window of 500 ns after the EN edge, at least five of
       the measured decay of IN with the largest DC block and far more than
       2 Rb Cc.
     - tests/sizer.test, sizer-rb-cc, which compares each printed Rb Cc
       with an ngspice run of the resistor and capacitor at every corner.
       The wake bench of ``signoff run signoff/lna.toml`` at every corner,
       run on the working tree of commit cd4542b, which prints wake_ns of
       86.0, 106.4 and 67.1 ns at typical, slow_hot and fast_cold. The aim
       of 100 ns is missed at slow_hot. The wake time is set by the start of
       the bias from VSS rather than by Rb Cc (README, section 6.4).
   * - R8
     - The PMOS gate resistor returns to its own drain, so its high-pass
       corner is (1 + A) times higher.
     - medium
     - The wake rule caps Rb Cc, so the sizer cannot meet both rules on a
       PMOS gate. It reports the corner (1 + A) / (2 pi Rb Cc) at fast_cold,
       0.19 GHz for C2 and 0.34 GHz for C5 at commit cd4542b, against
       0.15 GHz.
     - The s21 row at the 0.7 GHz band edge, section 3 of the report of
       ``make size``, and tests/lna.test, lna-pmos-corner, which compares
       the corner of the sizer with an .ac run of the gate network.
       tests/sizer.test, sizer-corner-divider, recomputes each printed
       corner from the printed (1 + A) and the least printed Rb Cc.
   * - R9
     - An oscillator sized at 5 times gm_crit reaches a margin near 4.1 at
       85 C and fails half the mismatch samples.
     - high
     - Size for a margin of 5 at slow_hot from the hot table, about eight
       times gm_crit at typical.
     - Not built yet. The oscillator core stands in signoff/pending.
   * - R10
     - With a current source above the PMOS its gm is lost, so an inverter
       sized on gmn + gmp reaches half its margin.
     - high
     - An NMOS amplifier with a PMOS current-source load, counting only the
       NMOS gm.
     - Not built yet. The rneg bench comes with the oscillator core.
   * - R11
     - A bias resistance of 4 to 40 Mohm across XI and XO leaves a margin of
       2.8 to 4.0 at slow_hot.
     - high
     - At least 400 / gm (about 160 Mohm) at 85 C from a pseudo-resistor.
     - Not built yet. The margin row comes with the oscillator core.
   * - R12
     - Gear-2 at 50 points per cycle damps the start-up envelope more than
       it grows.
     - medium
     - Trapezoidal integration in the startup bench.
     - Not built yet. The startup bench comes with the oscillator core.

2 Cases from the second review of the plan
------------------------------------------

A second reading of the plan raised the case below. It was checked with the
shortest run that shows it, and its state is given in the table.

.. list-table::
   :header-rows: 1
   :widths: 6 40 30 24

   * - Case
     - Failing case
     - Check and finding
     - State
   * - 1
     - The board's DC block charges to the sleep level of IN, about 1.1 V,
       and at wake it discharges only through R1 and the 50 ohm source, with
       a time constant near 0.4 us. A wake window of five times 2 Rb Cc takes
       an unsettled output as final.
     - doc/cases/dc_block_wake.spice on the schematic at typical with a 1 nF
       block. IN sits at 1.143 V in sleep and is still at 0.875 V 200 ns
       after the EN edge and 0.465 V after 1.9 us, against 0.455 V for D1.
       The output tone is 0.25 dB below its final value 150 ns after the
       edge. The case holds for the level of IN. The error of the gain is
       smaller than the case claims, and the match and the noise during the
       wake were not measured.
     - Built. The wake bench holds the largest board DC block of 100 pF,
       and its window of 500 ns after the EN edge holds at least 6.6 of the
       time constants with which IN decayed on the extracted layout (66.7,
       75.0 and 59.0 ns at typical, slow_hot and fast_cold, in the run of
       R15). The post script fails a run whose window holds fewer than five,
       and one whose tone does not settle inside it.

3 Findings of the review of the sign-off conditions
---------------------------------------------------

The review of the changed sign-off conditions ("Design review of the
architecture", section 3) raised three findings. The table below gives R13
to R15 with the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - With wire resistance in the extraction, the landed layout gave NF
       6.01 dB nominal and 6.11 dB on its worst sample at slow_hot,
       against 5.88 dB.
     - high
     - Each gate of stages 1 and 2 leaves across its whole strap into
       full arrays of cuts on Metal2 to Metal5, and a Metal5 strip doubles
       the trunk from the coupling capacitor. IN reaches R1 through an
       array of 2.4 by 2.4 um. Sources leave on a Metal2 sheet. C3 has its
       bottom plate on D1. M3, M4 and M5 were widened by 1.3, 1.3 and 1.2
       from runs on the RC netlist, because the wiring capacitance of D2
       and G5 cost the most S21, and C4, C5 and C6 grew with them.
     - The nf row of ``signoff run signoff/lna.toml`` on the design of
       commit ffb2ef3, 5.48 dB on the worst of 40 samples at slow_hot. The
       noise budget of the LNA wiring, run on that sign-off's slow_hot
       folder, puts the wiring resistance of IN and the stage-1 gates at
       0.06 dB of NF, where the same script gave 0.38 dB on the landed
       layout. The sizer's slow_hot point counts the wiring capacitance of
       each node from that noise budget, and takes the cost of the wiring
       resistance and of the samples off its margins (design/lna/targets.tcl).
   * - R14
     - A sampled row without a corner list is judged on its typical
       samples only, so an NF of 6.01 dB at slow_hot passed.
     - high
     - Every sampled row of the locked specification lists the three
       corners, and the extraction setting of the LNA sits in a locked
       cell entry. signoff/lna.toml sets no parasitics.
     - The same sign-off run notes "40 mismatch samples at each corner" on
       each of the seven sampled rows and judges 120 values for each.
   * - R15
     - A DC block sized for a 0.15 GHz corner with the source and R1 is
       about 3 pF, 75 ohm at 0.7 GHz, so S11 reads about -4.4 dB and S21
       loses 1.9 dB. The rf bench held 1 nF, so sign-off never saw the low
       end of the range.
     - high
     - The board's DC block is at least 25 pF, 9.1 ohm at 0.7 GHz, and at
       most 100 pF. The rf bench holds 25 pF and the wake bench 100 pF, and
       the wake bench measures the decay of IN on the extracted layout in
       place of C (R1 + 50 ohm).
     - The rf rows of ``signoff run signoff/lna.toml``, run on the working
       tree of commit cd4542b with the 25 pF block, whose worst sample gives
       S11 of -10.98 dB and S21 of 12.99 dB at slow_hot. The wake and sleep
       rows of the same run with the 100 pF block, whose decay of IN is
       66.7, 75.0 and 59.0 ns at typical, slow_hot and fast_cold. The pad
       tests of tests/rf.test hold the 25 pF block in their hand
       calculations.

4 Crossings of the corners
--------------------------

The specification's corners move the transistors and the passives
together. The rf bench was run once outside CI, with 40 mismatch samples,
at the two crossings that the specification's ranges also allow. Both ran
on the RC extraction of the design of commit ffb2ef3 through
``signoff sim`` with a scratch configuration that adds the two corners.
The worst of the 40 samples at each crossing is given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Crossing
     - S11 (dB)
     - S21 (dB)
     - NF (dB)
     - Power (mW)
     - K
     - S12 (dB)
   * - ss, 85 C, res and cap bcs
     - -12.77
     - 12.91
     - 5.71
     - 8.97
     - 46.7
     - -57.69
   * - ff, -40 C, res and cap wcs
     - -11.90
     - 17.89
     - 3.29
     - 9.59
     - 26.4
     - -58.29

Every row holds at both crossings. The noise figure at the slow crossing
keeps 0.17 dB to its limit, less than the 0.40 dB that it keeps at
slow_hot. That crossing is the corner to watch for NF.

``make crossings`` ran both crossings again, among four, with 40 mismatch
samples on the working tree of commit cd4542b (README, section 6.6). The
worst noise figure at ss and 85 C with res and cap bcs was 5.67 dB, 0.21 dB
under its limit, against 0.41 dB at slow_hot in the sign-off of the same
commit. That crossing remains the corner to watch for NF.

The CACE datasheet crosses the MOS corners with the temperatures instead,
each MOS corner with its own passives, without mismatch. Its run
RUN_2026-12-24_16-15-06 on the RC extraction of commit c6e26ab, with the
sizes before cd4542b, put the nominal power at mos_ff and 85 C at 11.40 mW
against the limit of 11.7 mW. ``make crossings`` runs that point with 40
mismatch samples as the crossing fast_hot, and before cd4542b 5 of the 40
samples passed the limit there, the worst at 11.937 mW. Commit cd4542b
lowers the currents of stages 1 and 3, so that the power row reaches a
capability of at least 1.33 at fast_cold and holds at that crossing. The
CACE run RUN_2026-12-25_00-08-05 of that commit held every row at all nine
points (README, section 10.2) with 11.04 mW at mos_ff and 85 C, and at
fast_hot the worst of the 40 samples drew 11.431 mW with a capability of
1.00, the lowest of the crossings. That crossing remains the corner to
watch for power.

5 Findings of the operating-point search
----------------------------------------

The search of the operating point (README, section 9.7) raised four
findings. The table below gives R25 to R28 with the test or run that
covers each, and says plainly where none does yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R25
     - A specification that no point meets ended in a power error and
       left no sizes to study.
     - medium
     - When no point meets every row, the sizer writes the sizes of the
       point with the greatest least quotient, marks each unmet row and
       exits non-zero.
     - search-unmet-exit, search-unmet-sizes, search-unmet-best and
       search-unmet-frontier run ``ossa size lna --search`` with NF at
       most 3 dB, and two more cases give it a garbled and a missing
       limits file. ``make size`` does not search yet (README, section
       9.7).
   * - R26
     - The model was compared with ngspice at typical only, while the
       search ranks points at slow_hot and fast_cold.
     - medium
     - The predicted gain, input resistance and NF of the chosen point are
       compared with ngspice at typical and slow_hot, and its power at
       fast_cold.
     - lna-ngspice-gain-slow-hot, lna-ngspice-rin-slow-hot and
       lna-ngspice-nf-slow-hot hold the model to ngspice on the committed
       sizes at slow_hot, and lna-ngspice-power-fast-cold holds its power
       at fast_cold (README, section 9.4). search-evaluate-sizer holds one
       candidate at the targets' point to the sizer's prediction at
       slow_hot within 0.5 dB. The chosen point of the search is not
       compared, because the sizer does not take it yet.
   * - R27
     - The mirror current and the stage gains set the charge time of the
       gate networks and the corner of each PMOS gate return, which no
       candidate was checked for.
     - high
     - Every candidate is checked for both, a missed check ranks it below
       every candidate that passes, and the report names each axis that
       sits on an end of its range.
     - search-charge-time and search-gate-corners against hand
       calculations, search-score-charge and search-score-window with a
       best candidate that misses each check, and search-on-bounds. The
       search of README section 9.7 found no point that passes the Rb Cc
       window under the wake rule.
   * - R28
     - The search had no line of its own in the CI budget.
     - low
     - The report states the time of one candidate beside the counts.
     - The frontier report of README section 9.7, about 1.0 s a candidate
       on one core and 193 candidates in about 98 s on two processes. The
       search is not run in CI yet, so CI's log has no time for it.
