..
   ----------------------------------------------------------------------------
   design_review.rst
   Findings of the plan's design review and their tests
   ----------------------------------------------------------------------------

=====================================
bogbean-sar design review of the plan
=====================================

1. Scope
========

The plan was reviewed before any design work by reviewers who had no part in
it and were given only the requirements and the plan. They worked concrete
cases through it by hand calculation and small charge models, and no circuit
was simulated in the review. The findings below are fixed in the plan, and
the design follows the fixed plan.

2. Findings
===========

The table below gives each finding with its failing case, its severity, the
fix, and the test or run that covers it now. A finding whose test is not
built yet says so, and its row in signoff/pending stays open until it is.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With 16 Cu a side the smallest two-sided Vmc step is 2 LSB, so a
       tenth comparison with no step repeats the ninth threshold; every
       other code goes missing and the DNL reads 1 LSB.
     - Serious
     - After b1 the dummy of the higher side alone steps from VMC to VREFN
       (1 LSB) and b0 is then compared. The dummy has a two-way switch
       (dummy_switch), and the logic drives DMP or DMN, never both.
     - The logic bench checks that the dummy moves on one side only. The
       twelve-conversion bench converts on transistors at every corner. The
       model test that all 1024 codes appear is not built yet (model open).
   * - R2
     - Top-plate sampling charges the top-plate parasitic Cpt to the input
       while the DAC steps are divided by it, so the full scale shrinks to
       1.0 V x 16 Cu / (15 Cu + 15/16 Ca + Cpt). At Cpt = 60 fF a -0.5 dBFS
       sine clips and a +-0.95 V sweep misses the 2 LSB row.
     - Serious
     - Cpt is held to 35 fF. The SNDR records use -1 dBFS and the
       twelve-conversion sweep spans +-0.90 V.
     - The twelve-conversion bench prints full_scale_v and the codes at
       +-0.90 V at every corner, and the datasheet states the full scale
       that the transistors reach. The model test of the last transition
       against 0.90 V plus the comparator offset is not built yet.
   * - R3
     - Device capacitance on the top plate is in no netlist capacitor, so a
       model that takes the DAC gain from the netlist misses the end codes
       by 3.5 LSB and fails the model-agreement row.
     - Serious
     - The model takes the whole top-plate capacitance and the LSB-segment
       weight from a transistor block run at the same corner.
     - Open: the model and its block run are not built yet, and the
       model_agreement row stands in signoff/pending.
   * - R4
     - The bridge error appears beside each b6 threshold (codes 575 and 576)
       as 31 (1 - r) LSB and only as 1/31 of that at odd multiples of 32
       (code 544). A trim judged at code 544 fails the DNL row.
     - Serious
     - The trim procedure reads the DAC difference directly: one MSB unit
       up against the whole LSB segment and dummy, DNL_b = 32 (1 - r') - 1.
       It never judges a code width.
     - The trim bench runs the procedure (model/trim.py) on transistors at
       ss_cold over 10 mismatch samples; tests/test_trim.py checks the sign,
       the coefficient and the choice in both orders. The model test with
       the trim three codes below balance is not built yet.
   * - R5
     - 65 conversions of the whole converter cost 31 to 126 CPU minutes in
       one transient, beyond the 30-minute aim and near the CI limit.
     - Serious
     - A timing run of four conversions comes first. No single run exceeds
       15 CPU minutes: the sine record runs as eight segments of eight
       conversions and the twelve-conversion record as three of four, each
       with a lead-in conversion.
     - The timing bench (make timing), recorded in the design notes with
       the wall time of make check.
   * - R6
     - The plan gave 625 ns of tracking where the sequence gives two periods
       (833 ns), so a reference model and the RTL could disagree.
     - Minor
     - SAMPLE is exactly two clock periods and ends half a period before the
       first CMPCLK rise.
     - The logic bench checks the SAMPLE width in every conversion and after
       every wake.
   * - R7
     - The MIM corners move the bridge balance by under half a trim code,
       not two, and mismatch after trim adds 0.47 mV rms, not 0.3 mV.
     - Minor
     - Numbers corrected; the SNDR budget is 57.5 dB at -1 dBFS.
     - Open: the model's SNDR and DNL rows are not built yet.

3. Risks left to the corner runs
================================

Two risks could not be shown without simulation. The VMC transmission gate
has little overdrive at ss, 1.08 V and 0 C, in the settling path of every
bit, and the sampling switch leaks from the top plate during the conversion
at ff and 70 C. The twelve-conversion bench at ss_cold and ff_hot measures
both in the whole converter.
