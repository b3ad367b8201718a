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
     - Tables store Cgg = cgg + cgsol + cgdol and Cgd = cgd + cgdol. The
       first sizes were chosen from operating points that add both overlaps.
     - Not built yet. The comparison of one table point with an .ac run
       comes with the tables.
   * - R2
     - Stage 1 at 3 mA and 300 fF cannot meet S11 and NF together.
     - high
     - Stage 1 carries about 4 mA in 103 um NMOS and 104 um PMOS, R2 is
       about 3.5 kohm so that the input resistance of stage 2 lifts the
       stage-1 loop gain, and the input budget counts gate, overlap, Miller
       and plate capacitance.
     - The s11 and nf rows of sign-off on the schematic. The sizer's
       printed operating point at slow_hot is not built yet.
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
     - The s11 and s12 rows of sign-off. The R1 fault that must fail s11 is
       not built yet.
   * - R5
     - An input capacitor of 15 pF is over the MIM.g limit, and 25 pF would
       put about 150 fF of plate on IN.
     - high
     - IN is DC-coupled and the board holds the DC block, which lives only in
       the testbenches. A capacitor above 5625 um2 is repeated instances
       (C7 is two).
     - The kit's full DRC deck in sign-off, and the MIM.g check of the sizes
       reader (tests/sizes.test). The sizer's per-node capacitance report is
       not built yet.
   * - R6
     - A gate coupling capacitor of 21 fF passes only 6 to 17 % of the
       signal into a gate of 100 to 300 fF.
     - high
     - Each gate coupling capacitor is sized so that its divider with the
       gate, Miller part included, loses at most 1 dB at typical, and Rb is
       kept in the simulated input resistance and noise.
     - The first sizes were chosen with an .ac run of each divider. The
       sizer test of the divider against a hand calculation is not built
       yet.
   * - R7
     - In sleep the signal nodes sit near VDD, so each wake steps them by
       0.6 V, and at Rb Cc of 20 ns a gate is still 40 mV low after 100 ns.
     - medium
     - Rb Cc is 5 ns on NMOS gates and 6 ns on PMOS gates, inside the 7 ns
       of the wake rule.
     - Not built yet. The wake bench stands in signoff/pending.
   * - R8
     - The PMOS gate resistor returns to its own drain, so its high-pass
       corner is (1 + A) times higher.
     - medium
     - Rb Cc is 6 ns on both PMOS gates.
     - The s21 row at the 0.7 GHz band edge. The sizer test of the corner
       against a small-signal run is not built yet.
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
     - Not built yet. The wake bench must hold the largest board DC block
       that the datasheet allows and take its window from the time constant
       of that block with R1 and the source. Its row stands in
       signoff/pending.
