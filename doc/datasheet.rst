..
   ----------------------------------------------------------------------------
   datasheet.rst
   Datasheet of the bogbean-sar converter macro
   ----------------------------------------------------------------------------

=====================================================
bogbean-sar: 10-bit 200 kS/s differential SAR ADC
=====================================================

1. Features
===========

bogbean-sar is a 10-bit, 200 kS/s fully differential successive-approximation
ADC hard macro on IHP SG13G2, built for a wearable biopotential acquisition
chip. Every figure in this datasheet comes from ngspice on the kit's
transistor models. The switches, the comparator and the logic's kit cells are
schematics with estimated wire loads. The C-DAC array is drawn as one
common-centroid array of both sides (figure 4), and every whole-converter
figure simulates its capacitance-only extraction. Each figure names the run
that made it.

The headline figures are these:

- 10 bits at 200 kS/s from a 2.4 MHz clock, twelve cycles a conversion.
- A 1.08 to 1.32 V supply on sg13_lv devices, over 0 to 70 C.
- A differential input of up to +-1.0 V about VMC, with a full scale of
  0.965 V at tt, 0.967 V at ss_cold and 0.963 V at ff_hot (transistors,
  extracted array; signoff run of .ci/run, twelve).
- An SNDR of 60.44 dB at tt for a -1 dBFS sine at 96.875 kHz with trim code
  8, against the specification's 54 dB (transistors, extracted array;
  signoff run of .ci/run, sine).
- An analog power of 0.504 uW at tt and 200 kS/s, with the charge drawn from
  the references, against 3 uW (transistors, extracted array; signoff run of
  .ci/run, sine).
- Twelve conversions from -0.90 to +0.90 V within 0.43 LSB of ideal after an
  offset and gain fit at every corner (transistors, extracted array; signoff
  run of .ci/run, twelve).
- A split C-DAC with a 4-bit static bridge trim, which leaves a bridge
  residual of at most 0.047 LSB in ten mismatch samples at ss_cold
  (transistors, extracted array; signoff run of .ci/run, trim).
- A power-down current of 39.2 nA at ff_hot, the worst of four input-pin
  conditions (transistors, extracted array; signoff run of .ci/run, wake).
- A wake from power-down to the first sampling phase in 0.627 us at every
  corner (transistors, extracted array; signoff run of .ci/run, wake).

The model figures of the specification, SNDR and DNL over 500 mismatch
instances, are not measured yet. Section 8 lists them.

2. Block diagram
================

.. figure:: block_diagram.png

   Figure 5. Block diagram, P side above and N side below
   (doc/diagrams.py).

Each side samples its input onto the top plates of its C-DAC through a
bootstrapped NMOS T-switch (bootstrap_switch). The middle node of the T is
held at VMC while the converter holds, so that the off switch does not leak
onto the held plate. The C-DAC is split into an MSB segment (8, 4, 2 and 1
Cu) on the top plate and an LSB segment (8, 4, 2 and 1 Cu with a 1 Cu dummy)
on the LSB-segment node VL, joined by an oversized bridge capacitor Ca of
1.18 Cu. The trim array Cc and the reset switch lsb_reset sit on VL. Every
bit line has a three-way bp_switch to VREFP, VREFN or VMC, and every dummy a
two-way dummy_switch to VMC or VREFN. The N side takes UP and DN swapped, so
that one line moves the two sides' bit lines in opposite directions. The
comparator is a dynamic integrating preamplifier followed by a StrongARM
latch and an SR latch. The conversion control sar_ctrl is synthesisable
SystemVerilog on sg13g2_stdcell, simulated in ngspice through d_cosim. Kit
buffer cells on VDDD drive every analog input that the logic drives, and a
kit buffer loads the comparator output as the logic's input does.

3. Pins
=======

The macro has the following pins.

.. list-table::
   :header-rows: 1
   :widths: 18 10 24 48

   * - Pin
     - Direction
     - Range
     - Function
   * - VINP, VINN
     - in
     - -0.05 V to VDDA each
     - Differential input, each pin 0 to 1.0 V for full scale
   * - VREFP, VREFN, VMC
     - in
     - 1.0 V, 0 V and 0.5 V
     - References, supplied from outside
   * - VDDA, VSSA
     - supply
     - 1.08 to 1.32 V
     - Analog supply
   * - VDDD, VSSD
     - supply
     - VDDA within 50 mV
     - Logic supply
   * - CLK
     - in
     - 2.4 MHz, logic level
     - Clock, twelve cycles a conversion
   * - PD
     - in
     - logic level
     - Power-down when high, and the asynchronous reset of the logic
   * - TRIM[3:0]
     - in
     - static, logic level
     - Trim word, the Cc code
   * - DOUT[9:0]
     - out
     - logic level
     - Offset-binary code, b9 set when VINP is above VINN
   * - DRDY
     - out
     - logic level
     - One-period strobe when DOUT is new

VDDD and VDDA are separate pins only to keep logic noise off the analog
supply. The logic drives VDDA-supplied gates with no level shifter, so the
two supplies must carry the same voltage within 50 mV. At VDDA = 1.32 V and
VDDD = 1.08 V a logic high would leave the first PMOS of every such gate
0.24 V from off, and the power-down current would exceed its limit (design
review, finding R10).

DOUT and DRDY change at the same falling CLK edge, so DOUT must be read on
the falling edge of DRDY (section 4). Each input pin must stay within -0.05
V to VDDA. A differential input beyond full scale, within that pin range,
converts to code 1023 or 0 with no fold-back (design review, finding R17).
In hold the input device of each sampling switch sits between its pin and
VMC: with the pins at 0 and 1.0 V the pair draws about 10.8 nA from VMC at
ff_hot (bootstrap_hold bench, schematic).

The table below gives the state of the pins while PD is high.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Pin
     - State in power-down
   * - DOUT[9:0]
     - Low (code 0). The last code is not kept, and DOUT stays at 0 after
       release until the first DRDY.
   * - DRDY
     - Low
   * - VINP, VINN
     - Sampling switches open, with the clamp of their middle node open, so
       no path joins a pin to VMC or a supply. The pins may rest anywhere in
       their range.
   * - VREFP, VREFN, VMC
     - Leakage only. Every bottom plate, dummy and VL node sits at VMC.
   * - CLK
     - Ignored while PD is high. It must run at release, because the
       synchroniser counts its edges.
   * - TRIM[3:0]
     - Either level

4. Timing
=========

.. figure:: timing_diagram.png

   Figure 6. One conversion and the wake from power-down, in CLK periods,
   drawn from the RTL of sar_ctrl (doc/diagrams.py). UP/DN[k] names the line
   set at each edge, and sync 1 and sync 2 are the two synchroniser flops.

Every output of sar_ctrl except CMPCLK changes at a falling CLK edge and
comes straight from a flop. CMPCLK is CLK gated by a flop that changes only
while CLK is low, so it passes whole CLK pulses. Each cycle begins at a
rising CLK edge, and its falling edge lies in its middle. The table below
gives the timing of one conversion at 2.4 MHz.

.. list-table::
   :header-rows: 1
   :widths: 56 18 26

   * - Interval
     - CLK periods
     - At 2.4 MHz
   * - Conversion
     - 12
     - 5.0 us
   * - SAMPLE high, from the fall of cycle 11 to the fall of cycle 1
     - 2
     - 833 ns
   * - CMPCLK high, the first half of each of cycles 2 to 11
     - 0.5
     - 208 ns
   * - DAC settling, from a falling edge to the next CMPCLK rise
     - 0.5
     - 208 ns
   * - DRDY high, from the fall of cycle 11 to the fall of cycle 0
     - 1
     - 417 ns
   * - DOUT held, from one fall of cycle 11 to the next
     - 12
     - 5.0 us
   * - Release of PD to the first SAMPLE rise
     - 1.5 to 2.5
     - 0.625 to 1.04 us

Sampling ends half a period before the first CMPCLK rise. DOUT and DRDY
change at the same falling edge of cycle 11, together with the start of the
next sampling phase. DOUT then holds for a whole conversion, so the
receiving logic reads it on the falling edge of DRDY, one CLK period after
the change, and never on the edge where both move.

On release of PD a two-flop synchroniser passes the release to the
sequencer on rising CLK edges, and the next falling edge opens the first
sampling phase. The first SAMPLE rise therefore comes 1.5 to 2.5 periods
after the release, within the specification's 2 us. The longer wait belongs
to a release just after a rising edge, which figure 6 shows. The wake bench measures 0.627 us at every corner (transistors,
extracted array; signoff run of .ci/run, wake). The first sampling phase
lasts two periods like every other, and the first code appears with DRDY
twelve periods after the first SAMPLE rise.

5. Operation
============

5.1 Conversion
--------------

While SAMPLE is high the top plates track the input, and every bottom plate
and both VL nodes sit at VMC. Cycles 2 to 11 hold ten comparisons, b9 to b0.
The comparator evaluates in the high half of each cycle, and at the falling
edge the logic reads the decision and switches the next capacitor, which
settles during the low half.

The bottom plates switch around VMC, so the first comparison needs no
switch. After each of b9 to b2 the next capacitor (8, 4, 2 and 1 Cu, then
the LSB-segment 8, 4, 2 and 1 units) moves from VMC to VREFN on the higher
side and to VREFP on the lower side. One MSB unit weighs 32 LSB and one
LSB-segment unit 2 LSB. After b1 the dummy of the higher side alone moves
from VMC to VREFN, a 1-LSB step, and b0 is compared with no switch after it.
At the fall of cycle 11 every bottom plate and dummy returns to VMC for the
next sampling phase.

5.2 Full scale
--------------

The top plates are sampled with their parasitic capacitance, while the DAC
steps are divided by it, so the full scale is 1.0 V x 16 Cu / (15 Cu +
15/16 Ca + Cpt). With the extracted array and the estimated route loads
the full scale is 0.965 V at tt, 0.967 V at ss_cold and 0.963 V at ff_hot,
from the offset and gain fit of the twelve-conversion bench (signoff run of
.ci/run, extracted array). Inputs beyond it clip to 0 or 1023.

5.3 Trim
--------

The trim array Cc on VL makes the LSB segment weigh exactly one MSB unit
when Cc = 15 Ca - 16 Cu, with every parasitic on VL counted in Cc. The trim
word TRIM[3:0] switches Ct x {1, 2, 4, 8} (Ct = Ca/8, 10 fF) from VL to
VSSA. For each code the trim procedure steps one MSB unit up and then the
whole LSB segment with its dummy down, and takes the bridge DNL from the two
steps, DNL_b = 32 (1 - r') - 1 with r' the ratio of the LSB-segment step to
the MSB-unit step (ideal 31/32). It keeps the code where DNL_b is smallest
in magnitude. The procedure never reads a code width at an odd multiple of
32, which carries only 1/31 of the bridge error. The nominal code is 8.
Figure 3 shows DNL_b against the code for every mismatch sample of the trim
bench.

The DAC steps are read in simulation. On silicon the same code is chosen
from output codes. For each of the 16 TRIM[3:0] settings, a slow ramp of
flat density is converted that runs slightly past both ends of the input
range, so that codes 0 and 1023 both appear. The code histogram, with codes
0 and 1023 left out, gives each code's width against the mean width. The
figure of a setting is the mean DNL of the 16 codes beside the eight b6
thresholds, 64k - 1 and 64k for odd k (63 and 64, 191 and 192, up to 959
and 960), and the setting whose figure lies nearest zero is kept. Where the
codes beside the thresholds never appear, the bridge DNL of that setting is
-1 LSB or below and the setting is not kept. Only a run of settings from
TRIM = 0 can do that. A record needs at least four codes a code width on
average. With the noise budget of 0.21 LSB rms the figure's spread is about
0.086 / sqrt(M) LSB for M codes a width, so about 10 000 codes a setting
(50 ms at 200 kS/s) hold it within 0.03 LSB, an eighth of a trim step. This
spread is an estimate from counting statistics, checked on synthetic ramp
records in Python with fixed seeds, not a measurement of silicon.

Capacitor errors in this datasheet are taken after trim. The comparator
offset is not trimmed.

5.4 Power-down and wake
-----------------------

PD high resets the logic at once. SAMPLE and the comparator clock go low,
every bottom plate, dummy and VL node returns to VMC, the bootstrap
capacitors stay charged and the comparator stays in reset. No block draws
static current, so the power-down current is leakage. The sampling
switches also open the clamp of their middle node, so no path joins an
input pin to VMC or a supply, and the power-down figure in section 6 is the
worst of four pin conditions: both pins at -0.05 V, both at 0 V, one at 0 V
and one at 1.0 V, and both near VMC. The top plates are held only by the
off sampling switches and follow the input slowly. On release the
converter wakes as section 4 describes.

6. Characteristics
==================

The table below gives each figure of the specification with its limit,
the figure measured and the run that made it. Every transistor figure
comes from the schematic switches, comparator and kit cells with the
drawn array extracted (capacitance only). The figures named "signoff run
of .ci/run" come from the clean-clone run of .ci/run with the power-down
clamp, the wider VMC gates, the control buffers and the route loads (design
notes, section 6); the array's own row comes from the signoff run
of its configuration in the same CI run. Rows whose bench is not built yet are listed in section
8.

.. list-table::
   :header-rows: 1
   :widths: 34 14 16 12 24

   * - Figure
     - Limit
     - Measured
     - Corner
     - Run (extracted array)
   * - SNDR, -1 dBFS sine at 96.875 kHz, 64 conversions, trim code 8
     - at least 54 dB
     - 60.44 dB
     - tt
     - signoff run of .ci/run, sine
   * - Analog power at 200 kS/s (VDDA 0.327, VREFP 0.173, VREFN 0, VMC 0.004 uW)
     - at most 3 uW
     - 0.504 uW
     - tt
     - signoff run of .ci/run, sine
   * - Twelve conversions from -0.90 to +0.90 V, worst error after offset and gain fit
     - at most 2 LSB
     - 0.43 / 0.42 / 0.00 LSB
     - tt / ss_cold / ff_hot
     - signoff run of .ci/run, twelve
   * - Full scale from the same fit
     - 0.96 V budgeted
     - 0.965 / 0.967 / 0.963 V
     - tt / ss_cold / ff_hot
     - signoff run of .ci/run, twelve
   * - +1.1 V and -1.1 V about VMC (pins at -0.05 and 1.05 V), codes
     - 1023 and 0 (own row)
     - 1023 and 0
     - all three
     - signoff run of .ci/run, twelve
   * - Bridge DNL at trim code 8, array alone
     - at most 0.25 LSB (own row)
     - 0.08 / 0.002 / 0.18 LSB
     - tt / ss_cold / ff_hot
     - signoff run of signoff/cdac_array.toml in .ci/run
   * - Bridge residual at the kept trim code, ten mismatch samples
     - at most 0.25 LSB
     - 0.047 LSB (0.0003 to 0.047; code 8 in all)
     - ss_cold
     - signoff run of .ci/run, trim
   * - Power-down current, VDDA, VREFP, VREFN and VMC, worst of four pin conditions
     - at most 100 nA
     - 39.2 nA, both pins at -0.05 V (tt 1.8, ss_cold 0.7)
     - ff_hot
     - signoff run of .ci/run, wake
   * - Release of PD to the first SAMPLE rise
     - at most 2 us
     - 0.627 us
     - all three
     - signoff run of .ci/run, wake
   * - First code after release against the settled code
     - at most 1 LSB
     - 0 LSB
     - all three
     - signoff run of .ci/run, wake
   * - Residue of a bit with its VMC gate 4 sigma slow, top plate floating
     - at most 0.05 LSB (own row)
     - 0.00003 / 0.017 / 0.0008 LSB
     - tt / ss_cold / ff_hot
     - signoff sim, build/work/vmc_settle_final (schematic switches)
   * - Charge into VREFN on a bit's return to VMC
     - at most 0.03 fC (own row)
     - 0.006 / 0.001 / 0.009 fC
     - tt / ss_cold / ff_hot
     - signoff run of .ci/run, bp_switch
   * - VL from VMC at the end of sampling
     - at most 0.05 LSB (own row)
     - under 0.0001 LSB
     - all three
     - signoff run of .ci/run, lsb_reset
   * - Comparator input-referred noise (.noise estimate, stretch row)
     - at most 0.5 mV
     - 0.22 / 0.19 / 0.26 mV
     - tt / ss_cold / ff_hot
     - signoff run of .ci/run, comp_noise

The full scale that the extracted array reaches with the estimated route
loads of 4 fF on each top plate, 0.963 to 0.967 V, stays above the 0.96 V
that the top-plate budget of the plan's design review allows (finding R2),
1.0 V x 16 Cu / (15 Cu + 15/16 Ca + Cpt) with Cpt at most 35 fF.

The comparator noise is a .noise estimate of the preamplifier frozen at
mid-integration, integrated over the integrator's noise bandwidth, because
ngspice has no periodic noise analysis and its devices are silent in
transient. The integration time and the firing voltage come from a
transient of the comparator in the same deck.

The power section of the sine bench prints, beside the net power of each
supply that the row uses, the charge that each reference draws, sources and
takes back in a conversion, integrated on the solver's own time points.
VMC sources charge while the bottom plates return to it and takes charge
back while they leave it, so its net figure alone understates how hard it
is worked; it also charges the middle nodes of the two sampling switches at
each sampling phase. The table below gives the charge of one conversion at
tt from the same sine record (signoff run of .ci/run, extracted array).

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Reference
     - Net drawn
     - Sourced
     - Taken back
   * - VREFP
     - 862.9 fC
     - 874.6 fC
     - 11.8 fC
   * - VREFN
     - -867.9 fC
     - 21.6 fC
     - 889.5 fC
   * - VMC
     - 38.9 fC
     - 443.5 fC
     - 404.6 fC

7. Plots
========

Figure 1 is the spectrum of the 64-conversion sine record at tt, figure 2
the error of the twelve conversions after the offset and gain fit at each
corner, and figure 3 the bridge DNL by trim code at ss_cold. doc/plots.py
makes them from the run folder of a signoff run; figures 1 to 3 come from
the clean-clone run of .ci/run of section 6, on the extracted array. Figure 4 is the drawn
array, made from its GDS by layout/cdac_array_png.py.

.. figure:: sine_spectrum.png

   Figure 1. Sine record at tt, 64 conversions (signoff run, extracted
   array).

.. figure:: twelve_error.png

   Figure 2. Twelve-conversion error after fit (signoff run, extracted
   array).

.. figure:: trim_dnl.png

   Figure 3. Bridge DNL by trim code, ss_cold, 10 mismatch samples (signoff
   run, extracted array).

.. figure:: cdac_array_layout.png

   Figure 4. The C-DAC array: 10 x 10 units of 6.7 um, the columns VLP VLN
   TOPN TOPP TOPP TOPN VLN VLP with a ring of dummies, Ca and the trim bank
   of the P side above and of the N side below (layout/cdac_array.tcl).

8. Open items
=============

The items below are not met or not measured yet, and stand in
signoff/pending with their reasons.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - State
   * - SNDR and DNL over 500 mismatch instances (model)
     - The Python model is not built yet.
   * - Model against transistors on the twelve-conversion bench
     - Waits for the model.
   * - Routed logic: setup and hold slack, violations
     - The stock-flow script is not built yet.
   * - Planted faults in the model and the logic
     - Not built yet; the circuit fault (bp_return_charge) and the layout
       fault (LVS of the array) are caught.
   * - Device voltages of the bootstrap switch (design review R14)
     - 1.371 V at ff_hot with a pin at -0.05 V, and 1.39 V and 1.37 V at the
       crossings at 1.32 V, above 1.32 V.
   * - Hold leakage of the sampling switch (design review R9)
     - Stopped in hold by the T-switch (at most 0.0011 LSB in five mismatch
       samples at ff_hot); before the first DAC step a plate near 0 V still
       leaks 0.65 to 1.06 LSB at ff_hot with the pins at 0 and 1.0 V.
   * - CPU cost of the whole converter (design review R25)
     - Not halved: three recorded attempts on the simulator's tolerances
       either stopped on a timestep or moved codes, and none is kept.
