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
       model test tests/test_model.py checks that all 1024 codes appear on
       a ramp and that half of them vanish with a dead dummy.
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
       that the transistors reach. A model test reads the model bench's
       parameters of each corner (tests/cases) and checks that the last
       transition lies above 0.90 V plus the systematic threshold and
       2.576 sigma of the untrimmed offset spread.
   * - R3
     - Device capacitance on the top plate is in no netlist capacitor, so a
       model that takes the DAC gain from the netlist misses the end codes
       by 3.5 LSB and fails the model-agreement row.
     - Serious
     - The model takes the whole top-plate capacitance and the LSB-segment
       weight from a transistor block run at the same corner.
     - The model bench's DAC block run (section 7, finding M1). The
       twelve-conversion bench prints model_diff_lsb at every corner, and a
       model test checks that 5 fF more on each top plate moves the last
       transition inward by the computed 2.1 LSB within 5 %.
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
       the trim three codes below balance (code 4 of the architecture's
       array, balanced at 7.5) reads -0.87 LSB at codes 575 and 576 and
       0.027 LSB at code 544 (tests/test_model.py).
   * - R5
     - 65 conversions of the whole converter cost 31 to 126 CPU minutes in
       one transient, beyond the 30-minute aim and near the CI limit.
     - Serious
     - A timing run of four conversions comes first. No single run exceeds
       15 CPU minutes: the sine record runs as sixteen segments of four
       conversions and the twelve-conversion record as three of four, each
       with a lead-in conversion. On the extracted array a segment of eight
       conversions took 17.5 CPU minutes, so the sine record was split
       again from eight segments to sixteen.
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
     - The model bench's sndr and dnl rows at every corner, with each error
       source's share at the sndr_p1_db instance (design notes, section
       7.5): mismatch after trim is 23 to 26 % of the noise and distortion
       power, against the budget's 31 %.

3. Risks left to the corner runs
================================

Two risks could not be shown without simulation. The VMC transmission gate
has little overdrive at ss, 1.08 V and 0 C, in the settling path of every
bit, and the sampling switch leaks from the top plate during the conversion
at ff and 70 C. The twelve-conversion bench at ss_cold and ff_hot measures
both in the whole converter. The first is also measured on the block: the
bp_switch bench settles bit 8 (8 Cu with its extracted wiring) to 0.1 LSB
in 83 ns at ss_cold, where the NMOS carries the current with about 0.1 V of
overdrive and the PMOS is nearly off. The second became finding R9.

4. Review of the first circuit
==============================

The first whole converter on transistors was reviewed by reading every
netlist, the logic and the benches, and by runs on the schematic at tt,
ss_cold and ff_hot. The table below gives each finding with its failing
case, its severity, the fix, and the test or run that covers it now. The
runs named are signoff sim runs on the schematic cells with the drawn array
extracted, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R8
     - The LSB-node reset (0.5 um) and the LSB-segment VMC gates (0.3 um)
       return VL to VMC with a time constant of about 210 ns at ss_cold, so
       a reset device 2.5 sigma slow leaves a memory of the previous code
       of about 0.5 LSB.
     - Serious
     - The reset pair is 2 um and the LSB-segment VMC gates are 1.2, 0.6,
       0.3 and 0.3 um, sized for their load during sampling. The VL time
       constant at ss_cold fell from 253 ns to 43 ns, and to 71 ns with the
       reset NMOS at half width.
     - The lsb_reset bench and the row vl_reset (VL's distance from VMC at
       the end of sampling, at every corner, in CI). The memory record at
       ss_cold with mismatch samples: 0 LSB in every sample that ran, three
       of five with each switch (design notes, section 5).
   * - R9
     - With an input pin near 0 V the off sampling switch or its dummy
       leaks about 1 nA at ff_hot, and the two cancel only as well as they
       match, which can move a held code over the 4.2 us of conversion.
     - Serious
     - The sampling switch is now a T: two NMOS in series (12 and 4 um)
       share the bootstrapped gate, and in hold their middle node is
       clamped to VMC, so the output device has the held plate, near VMC,
       on one side and VMC on the other, and its leak no longer depends on
       the pin. The held middle node also blocks the feedthrough, so the
       cross-coupled dummy is gone. At ff_hot the bootstrap_hold bench
       reads at most 0.0011 LSB of held droop in five mismatch samples
       (0.24 to 1.72 LSB before). Until the first DAC step the plates stand
       at the pin levels and a plate near 0 V still leaks: with the pins
       at 0 and 1.0 V, 0.71 LSB nominal and 0.65 to 1.06 LSB in five
       samples over the 417 ns of the first comparison (1.17 to 1.41
       before); at 0.05 and 0.95 V, 0.17 LSB nominal. The model takes a
       droop rate against each plate's present voltage from its own block
       run; at ff_hot it gives 0.05 % of the noise and distortion power of
       the sndr_p1_db instance, whose SNDR is 58.87 dB (design notes,
       section 7.4), so the early leak is closed by the model. A first
       T-switch, with its middle node at the higher pin, put up to 1.49 V
       on its middle-node devices and was not adopted.
     - The bootstrap_hold bench (hold_leak_lsb and early_droop_lsb) at
       ff_hot with five mismatch samples; the twelve-conversion records
       with five mismatch samples (design notes, section 5).
   * - R10
     - At VDDA = 1.32 V and VDDD = 1.08 V a logic high leaves every
       VDDA-supplied first PMOS 0.24 V from off, and the power-down current
       passes 100 nA.
     - Serious
     - VDDD carries the same voltage as VDDA within 50 mV. Every corner
       sets them equal.
     - The datasheet, section 3.
   * - R11
     - An open trim capacitor's bottom plate floats, goes below ground with
       VL and lets the off trim switch conduct, moving about 9 fC onto VL
       after a long power-down.
     - Minor
     - An open Ct returns to VL through a minimum transmission gate, so no
       node floats; the path to VSSA is a stacked pair.
     - The lsb_reset bench prints the open plate against VL (under 0.001 mV
       once the DAC settles); the wake bench at trim code 8 in CI.
   * - R12
     - Power averaged on a uniform grid hit sub-nanosecond spikes at a few
       phases only, and VMC showed only its net charge.
     - Minor
     - Charge is integrated on the solver's own time points, cut at each
       zero crossing. The sine bench prints each reference's drawn, sourced
       and returned charge a conversion beside the power row.
     - tests/test_converter.py: a train of 0.1 ns pulses off the grid, and a
       ramp through zero in both signs.
   * - R13
     - On the return from VREFN to VMC the VMC gate closed one gate delay
       before the VREFN gate opened, shorting VMC to VREFN briefly.
     - Minor
     - The VMC enable is a NAND of both inputs and both reference gates, and
       each reference gate waits for the VMC gate to open, in bp_switch and
       dummy_switch. The overlap charge fell from 0.033 fC to 0.008 fC at
       ff_hot.
     - The bp_switch bench and the row bp_return_charge (at every corner,
       in CI), with the planted fault circuit_dummy_vmc_early.
   * - R14
     - The bootstrap switch put up to 1.85 V across its gate cascode and
       VDDA + 0.2 V on two PMOS at every turn-off, above the 1.32 V that
       sg13_lv allows.
     - Minor
     - The gate now discharges onto the boost capacitor's bottom plate
       through a latch that floats on the boost capacitor, so no device
       sits between the boosted gate and ground. At ff_hot the worst device
       sees 1.339 V with the pins within full scale and 1.371 V with a pin
       at -0.05 V, and at ss with fast passives and 1.32 V it sees 1.40 V
       (1.39 V with the T-switch of finding R9). Partly open after three
       redesigns; the third reached 1.343 V at ff_hot at block level, with
       the tracking error up by half, and is not in the product (design
       notes, section 3.3).
     - The bootstrap bench prints max_vgs_v, max_vgd_v, max_vds_v and
       max_full_scale_v at every corner and at the crossings.
   * - R15
     - The trim bench held the top plates at VMC through 100 GOhm, with no
       comparator on them.
     - Minor
     - The top plates sample VMC through the real sampling switches and
       carry the comparator with its output loads.
     - The trim bench (row bridge_residual, ten mismatch samples at
       ss_cold, in CI).
   * - R16
     - The comparator noise bench took its integration time and firing
       voltage from a table chosen by supply.
     - Minor
     - One deck runs a transient on one copy of the comparator and freezes a
       second copy at the measured point for .noise.
     - The comp_noise bench at every corner (CI) and at the crossings.
   * - R17
     - The pin range, the clipping beyond full scale and the DOUT timing
       were unstated.
     - Minor
     - The datasheet states the pin range (-0.05 V to VDDA), the clipping
       to 0 or 1023, and that DOUT is read on DRDY's falling edge.
     - The twelve-conversion bench converts +-1.2 V about VMC and prints the
       codes and over_range_misses at every corner (CI).

5. Review of the T-switch
=========================

The T-switch of finding R9 changes the sampling switch's ports (VMC in
place of the other side's input) and removes its dummy, so it was reviewed
as a change of the architecture: by reading the new netlist and every deck
that instantiates it, and by the bootstrap, bootstrap_hold, bp_switch,
lsb_reset and timing benches on the schematic at tt, ss_cold and ff_hot
(runs in a separate work tree, build/work/hold). The table below gives each
finding with its failing case, its severity, the fix, and the test or run
that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - The bp_switch bench fed the sampling switch's new VMC port from the
       bit's own VMC source, whose current the bench reads for the return
       charge into VREFN.
     - Serious
     - The sampling switch in that bench has its own VMC source through
       50 Ohm.
     - The bp_switch bench and its row bp_return_charge (CI).
   * - T2
     - A middle-node clamp driven by ground_enable alone closes while the
       gate is still at the sampled level, so with VIN above VMC it turns
       the output device on from a middle node at VMC.
     - Serious
     - The clamp closes only once the boost capacitor's bottom plate, and
       with it the gate, has fallen under about 0.4 V (a detector on cb),
       and opens on sample_b before the gate rises at turn-on.
     - The bootstrap bench's tracking error and the waveforms at ff_hot
       near both edges (build/work/hold/final_track_ff).
   * - T3
     - In hold and in power-down the input device sits between its pin and
       VMC. With the pins at 0 and 1.0 V the pair draws about 10.8 nA from
       VMC at ff_hot; the wake bench's pins sit near VMC and do not show
       it.
     - Minor
     - In hold none, since the clamp is what stops the hold leak. In
       power-down the clamp now opens (finding R18, section 6).
     - The bootstrap_hold bench prints hold_vmc_current_na, and the wake
       bench the power-down current at four pin conditions.
   * - T4
     - Until the first DAC step the top plates stand at the pin levels, and
       a plate near 0 V leaks through the output device (finding R9).
     - Minor
     - The output device is the smaller of the two for this reason. The
       model carries the leak as a droop rate against the plate voltage,
       and its share of the noise and distortion power at ff_hot is 0.05 %
       (design notes, section 7.4).
     - The bootstrap_hold bench prints early_droop_lsb; the model bench at
       ff_hot prints share_droop_pct.
   * - T5
     - The tracking error at tt and ff_hot rose from 0.012 to 0.033 LSB,
       almost all of it in the first conversion of the bench's record; the
       cause was not found.
     - Minor
     - None yet; the error is a seventh of the 0.25 LSB target.
     - The bootstrap bench at every corner.

6. Review of the drawn array and the T-switch
=============================================

The converter with the drawn, extracted array and the T-switch was reviewed
by reading every netlist, the logic, the benches and the pending list, by a
clean-clone run of .ci/run, by operating points of one sampling switch in
hold at ff_hot over the pin range, by a transient of one DAC side with a
floating top plate and shifted VMC-gate thresholds at ss_cold, and by
whole-converter runs on inputs that no bench uses. The table below gives
each finding with its failing case, its severity, the fix, and the test or
run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R18
     - In hold and power-down the middle clamp held switch_middle at VMC,
       so the 12 um input device sat between its pin and VMC: 45.4 nA from
       VMC a switch at ff_hot with the pin at -0.05 V, about 128 nA in all
       with both pins there, over the 100 nA limit. The wake bench held its
       pins near VMC and could not see it.
     - Serious
     - The sampling switch takes PD. In power-down PD cuts the clamp
       detector's pull-up and holds clamp_enable at VSSA, so the clamp is
       open and switch_middle follows the pin through the input device's
       leak; no device is in series with switch_middle.
     - The wake bench reads the power-down current with the pins at
       (-0.05, -0.05), (0, 0), (0, 1.0) V and near VMC, and pd_current_na
       is the worst (CI). The bootstrap_hold bench has a power-down case
       with the pin at each level.
   * - R19
     - At ss_cold the VMC NMOS has about 0.1 V of overdrive, so a VMC gate
       whose threshold is a few sigma high leaves its bit unsettled after a
       large step with the top plate floating: 0.36 LSB a side at 79 mV of
       shift on bit 5's 0.3 um gate.
     - Serious
     - Bit 5's VMC gates are 0.5 um and bit 6's 0.8 um (0.3 and 0.5 um
       before), on both sides. With each VMC gate in turn 4 sigma slow
       (the kit's 3.9 mV um) the worst residue is 0.017 LSB at ss_cold
       (bit 2), against 0.297 LSB before (bit 5); the model needs no
       settling term.
     - The vmc_settle bench (one DAC side with a floating top plate, each
       VMC gate in turn 4 sigma slow) and its own row vmc_settle, at most
       0.05 LSB at every corner (CI).
   * - R20
     - The over-range case converted +-1.2 V, one pin at -0.10 V beyond the
       stated range, and no row held over_range_misses.
     - Minor
     - The case converts +-1.1 V (pins at -0.05 and 1.05 V), and the own
       row over_range holds over_range_misses at 0.
     - The twelve-conversion bench at every corner (CI).
   * - R21
     - No route loads at the top level, while the full scale falls by about
       0.85 mV a fF on the top plates; TOPN carries 7 fF more array wiring
       than TOPP.
     - Minor
     - Estimated route loads: 4 fF on each top plate, 2 fF on each VL and
       3 fF on each bit line, until the core is drawn. The imbalance moves
       the top plates' common mode by at most about 1.5 mV in a conversion
       and adds no error between codes (design notes, section 1.8).
     - The twelve-conversion bench prints full_scale_v beside the 0.96 V
       that the budget of finding R2 allows (CI).
   * - R22
     - The array bench loaded each top plate with one 3 um NMOS, not the
       T-switch's 4 um output device.
     - Minor
     - The bench loads each top plate with a 4 um two-finger NMOS whose far
       side sits at VMC, as the output device's middle node does in hold.
     - The array_bridge row: 0.080, 0.002 and 0.178 LSB at tt, ss_cold and
       ff_hot, the same as before (signoff sim of signoff/cdac_array.toml,
       build/work/array_r22, extracted array).
   * - R23
     - The trim procedure read top-plate voltages, which silicon does not
       show, and the logic has no mode that holds the DAC.
     - Minor
     - The trim procedure also works from codes: for each Cc code a ramp
       histogram gives the mean DNL of the sixteen codes beside the eight
       b6 thresholds, and the code nearest zero is kept. The datasheet
       gives the procedure.
     - pytest cases on synthetic code records (known widths at 575 and
       576, both signs, a choice among codes, missing and truncated
       records). The agreement of both paths on one converter with
       mismatch waits for the model (signoff/pending, model_tests).
   * - R24
     - The logic's outputs entered the analog blocks through ideal XSPICE
       bridges with 100 ps edges, and no VDDD current was drawn for them.
     - Minor
     - Kit buffer cells at transistor level on VDDD drive SAMPLE
       (sg13g2_buf_2), CMPCLK, the sixteen UP and DN lines and both dummy
       lines (sg13g2_buf_1).
     - The timing bench prints the SAMPLE edges, 10 to 90 % of VDDD: 75 ps
       rising and 57 ps falling at tt, 107 and 85 ps at ss_cold (signoff
       sim, build/work/timing_final, extracted array).
   * - R25
     - One conversion cost 62 CPU s idle and 91 under load, and the
       clean-clone .ci/run took 55 minutes with every runner starting up
       to one ngspice process a core (52 on 8 cores).
     - Minor
     - Open. The time goes to device evaluation at the clock edges (design
       notes, section 1.7); three recorded attempts on the tolerances
       either stopped on a timestep or moved codes, so none is kept and the
       cost stays in signoff/pending. Each runner now starts a fixed number
       of ngspice processes and make check runs four benches at a time.
       The clean-clone .ci/run took 86.7 minutes.
     - The timing bench's CPU seconds, time points and device share, and
       the clean-clone CI wall time (design notes, sections 1.7 and 6).

7. Review of the model, the routed logic and the datasheet
==========================================================

The model, its block runs, the flow of the logic and the last two planted
faults changed what the project measures, so they were reviewed as the
plan was: each finding below comes from a run named in it, and the table
gives its failing case, its severity, the fix or the reason for none, and
the test or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - The model's DAC block run instantiated the cells without the top
       level's route loads, so its top plates carried 4 fF less than the
       converter's. The model's codes of the twelve inputs at tt missed the
       transistors' by 2 LSB at the ends (a 0.3 % gain error), failing the
       1 LSB model_agreement row. The trim bench missed the same loads.
     - Serious
     - The DAC block run and the trim bench carry the top level's route
       loads (design notes, section 7.2).
     - tests/test_route_loads.py fails if either bench's route loads differ
       from the top level's. The twelve-conversion bench prints
       model_diff_lsb at every corner: 1 LSB at tt after the fix (signoff
       sim twelve at tt, model from build/work/model_dac_route).
   * - M2
     - At ss_cold the comparator's threshold moves with its previous
       decision, +0.65 mV after a low and -0.05 mV after a high one; a
       model with one threshold would read the DNL low.
     - Minor
     - The model carries a threshold after each decision, measured by its
       own block run; the cause in the circuit is not found.
     - The model bench's dnl row at ss_cold and 1.08 V: dnl_p99_lsb 0.62
       LSB against 0.45 at tt (design notes, section 7.3).
   * - M3
     - The untrimmed comparator offset has a sigma of 10.1 mV (kit Pelgrom
       coefficients on the drawn sizes, 8.7 mV of it the input pair), so
       the 99 % instance's codes sit 13 LSB off centre and its reach on one
       side shrinks by 26 mV.
     - Minor
     - None in the circuit: a fully differential SAR keeps its linearity
       under an offset, and the datasheet states the spread. The full-scale
       check counts the 99 % offset.
     - The model test of finding R2 at the three corners; the datasheet's
       offset line.
   * - M4
     - TOPN carries about 8 fF more than TOPP, and with its route load it
       reads 37.5 fF at ss_cold, 2.5 fF above the 35 fF budget of finding
       R2 for each top plate.
     - Minor
     - None yet: the full scale, which follows both plates, reads 0.965 to
       0.967 V against the 0.96 V that the budget protects. The drawn core
       must take the difference out of TOPN's wiring.
     - The model bench prints cpt_p_ff and cpt_n_ff at every corner; the
       twelve-conversion bench prints full_scale_v.
   * - M5
     - The logic draws an estimated 13.8 uW at 2.4 MHz and 1.2 V, 4.6 times
       the analog power limit, partly from one clock inverter for each
       falling-edge register (38 in all).
     - Minor
     - None: the specification bounds analog power only. The estimate uses
       propagated activity, and a recording of the bench's switching was
       not run. The datasheet gives the figure beside the analog power.
     - The flow bench prints logic_power_uw.
   * - M6
     - The RTL's synchroniser runs on rising CLK edges, so the first SAMPLE
       rise comes 1.5 to 2.5 periods (0.625 to 1.04 us) after PD falls,
       where the plan said 3.5 periods (1.46 us). The logic bench still
       allows 3.5.
     - Minor
     - None needed: both lie within the 2 us row. The datasheet states the
       RTL's figure.
     - The wake bench's wake_start at every corner (0.627 us), which is
       the short phase of 1.5 periods; the long phase of 2.5 periods
       rests on the RTL timing.
   * - M7
     - A boost capacitor drawn at a tenth of its size keeps the SNDR at
       1.2 V (58.87 dB) and only fails at 1.08 V, where the gate boost
       falls with the supply.
     - Minor
     - The planted fault tests/faults/circuit_boost_capacitor_small.patch
       is entered against the dnl row, which runs at 1.08 V at every
       corner.
     - signoff run's fault check (design notes, section 7.6).
   * - M8
     - The benches without a row of their own (timing, comparator,
       bootstrap, bootstrap_hold and the model's block runs alone) ran at
       every corner in every signoff run and held cores that the rows
       needed.
     - Minor
     - They live in the records configuration, run by make timing and by
       signoff sim while designing.
     - The clean-clone CI wall time (design notes, section 6).

8. Review of the sign-off cost, the comparator and the model's trim
====================================================================

A clean-clone run of .ci/run on eight cores, one pinned to two cores, a
whole-converter transient at ss_cold and the model run through both trim
procedures on 100 fixed-seed instances gave the findings below. Findings
R26 to R28 are serious, and R28 stopped every later landing on a machine
of two cores.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R26
     - At ss_cold the comparator's threshold was +0.65 mV after a low
       decision and -0.04 mV after a high one, measured with its inputs
       driven through 1 kOhm. The DAC-step trim cannot see it, so on 100
       model instances at ss_cold it kept code 8 in 98 where the
       code-based procedure of the datasheet kept code 7 in 98.
     - Serious
     - The stack nodes of the latch carried the last decision through the
       reset phase: on a large input the losing side's stack ends near
       0.3 V and only subthreshold current brought it back. A minimum
       NMOS gated by clock_bar now joins the two stacks in reset (design
       notes, section 3.11). The memory bench floats the inputs on 1.1 pF
       plates as the converter does.
     - The own row comparator_memory (at most 0.1 mV) at every corner: 0.019,
       0.029 and 0.010 mV at tt, ss_cold and ff_hot, 0.697 mV at ss_cold
       before the fix, and at most 0.029 mV at the six crossings
       (schematic). pytest cases that both trim procedures keep the same
       code on each corner's nominal instance and on at least 95 of 100
       fixed-seed instances; the model bench prints both histograms.
   * - R27
     - The dnl row at 1.08 V set VDDA alone, so the model's block runs at
       tt and ff_hot had VDDD at 1.2 and 1.32 V, outside the 50 mV that
       the pins allow.
     - Serious
     - The locked row sets both supplies. Every runner that drives the
       analog blocks from VDDD refuses a header whose supplies differ by
       more than 50 mV, with a message that names both.
     - pytest cases on headers 240 and 60 mV apart (refused) and 0 and
       50 mV apart (accepted), and on the model's block runs; the model
       bench at the three 1.08 V points in the CI run.
   * - R28
     - The clean-clone .ci/run took 292 CPU minutes; pinned to two cores it
       had not finished after CI's 120 minutes.
     - Serious
     - Segments convert from the power-down release with no lead-in and
       stop one clock period after their last DRDY fall; the bottom-plate
       switch has 18 devices in place of 35 and the trim bank 20 in place
       of 40; the trim deck caps its step at 20 ns in place of 1 ns; each
       runner sizes its pool from the cores that it may use and the number
       of benches that signoff runs at a time. A larger trtol, tried a
       fourth time, stopped at the first comparator decision with the
       stack equaliser and is not kept (design notes, section 1.9).
     - The shell's times at the end of .ci/run, each command bench's cpu_s
       figure, and the run pinned to two cores (design notes, section 6).
   * - R29
     - The logic's 13.8 uW came from an input activity of 0.5 on every
       port.
     - Minor
     - The flow bench runs the routed netlist through a power-down, a wake
       and sixteen conversions in Icarus and reads that switching into
       report_power: 9.35 uW in conversion and 7.48 uW in power-down with
       CLK running. Clock gating was not added; the datasheet advises
       stopping CLK in power-down.
     - The flow bench prints logic_power_vcd_uw and the power-down figure,
       and fails if the VCD is missing or annotates fewer pins than the
       netlist has.
   * - R30
     - The twelve inputs lay 87.003 codes apart at ff_hot, so all of them
       met their codes at one quantisation phase and the fit error read
       0.00 LSB.
     - Minor
     - The k-th input is moved up by k/12 LSB, so the twelve inputs take
       twelve quantisation phases at every gain.
     - The twelve-conversion bench and the model_agreement row on the new
       inputs (CI).
   * - R31
     - The documents gave wake_start as 0.627 us, the shortest release
       phase only.
     - Minor
     - They give 1.5 to 2.5 periods (0.625 to 1.04 us).
     - The wake bench (short phase) and the RTL timing.
