..
   ----------------------------------------------------------------------------
   datasheet.rst
   Datasheet of the bogbean-sar converter macro
   ----------------------------------------------------------------------------

=====================================================
bogbean-sar: 10-bit 200 kS/s differential SAR ADC
=====================================================

1. Description
==============

bogbean-sar is a 10-bit, 200 kS/s fully differential successive-approximation
ADC hard macro on IHP SG13G2, built for a wearable biopotential acquisition
chip. It works from a 1.08 to 1.32 V supply on sg13_lv devices over 0 to
70 C, converts a differential input of up to +-1.0 V about VMC, and draws
well under 3 uW at 200 kS/s.

The C-DAC is split into an MSB segment (8, 4, 2 and 1 Cu) and an LSB segment
(8, 4, 2 and 1 Cu with a 1 Cu dummy) joined by an oversized bridge capacitor
Ca of 1.18 Cu. A 4-bit trim array Cc on the LSB-segment node VL makes the
LSB segment weigh exactly one MSB unit, Cc = 15 Ca - 16 Cu, with every
parasitic on VL counted in Cc. The bottom plates switch around VMC, so the
first comparison needs no switch, and the tenth comparison uses a one-sided
1-LSB step of the higher side's dummy. Each side has a bootstrapped sampling
switch on its top plate. The comparator is a dynamic integrating
preamplifier followed by a latch and an SR latch. The conversion control is
synthesisable SystemVerilog.

Every figure in this datasheet comes from ngspice on the kit's transistor
models with the C-DAC as schematic capacitors and estimated wire loads; the
array is not drawn yet, so no figure comes from an extracted layout. Each
figure names the run that made it.

2. Ports
========

The macro has the following ports.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Direction
     - Function
   * - VINP, VINN
     - in
     - Input, each 0 to 1.0 V about VMC
   * - VREFP, VREFN, VMC
     - in
     - References of 1.0 V, 0 V and 0.5 V, supplied from outside
   * - VDDA, VSSA
     - supply
     - Analog supply, 1.08 to 1.32 V
   * - VDDD, VSSD
     - supply
     - Logic supply
   * - CLK
     - in
     - 2.4 MHz clock, twelve cycles a conversion
   * - PD
     - in
     - Power-down when high, and the asynchronous reset of the logic
   * - TRIM[3:0]
     - in
     - Static trim word, the Cc code
   * - DOUT[9:0]
     - out
     - Offset-binary code, b9 set when VINP is above VINN
   * - DRDY
     - out
     - One-period strobe when DOUT is new

3. Operation
============

3.1 Conversion
--------------

A conversion takes twelve periods of CLK. SAMPLE is high for exactly two
periods, from the falling edge of cycle 11 of the previous conversion to the
falling edge of cycle 1, while the top plates track the input and every
bottom plate and both VL nodes sit at VMC. Cycles 2 to 11 hold ten
comparisons, b9 to b0. The comparator evaluates in the high half of each
cycle, and at the falling edge the logic reads the decision and switches the
next capacitor, which settles during the low half.

After each of b9 to b2 the next capacitor (8, 4, 2 and 1 Cu, then the
LSB-segment 8, 4, 2 and 1 units) moves from VMC to VREFN on the higher side
and to VREFP on the lower side. One MSB unit weighs 32 LSB and one
LSB-segment unit 2 LSB. After b1 the dummy of the higher side alone moves
from VMC to VREFN, a 1-LSB step, and b0 is compared with no switch after it.
DOUT and DRDY change at the falling edge of cycle 11, together with the
start of the next sampling phase.

3.2 Full scale
--------------

The top plates are sampled with their parasitic capacitance, while the DAC
steps are divided by it, so the full scale is 1.0 V x 16 Cu / (15 Cu +
15/16 Ca + Cpt). On transistors the full scale is 0.979 V, from the
offset and gain fit of the twelve-conversion bench (signoff run, all three
corners, schematic). Inputs beyond it clip.

3.3 Trim
--------

The trim word TRIM[3:0] switches Ct x {1, 2, 4, 8} (Ct = Ca/8, 10 fF) from
VL to VSSA. For each code the trim procedure steps one MSB unit up and then
the whole LSB segment with its dummy down, and takes the bridge DNL from the
two steps, DNL_b = 32 (1 - r') - 1 with r' the ratio of the LSB-segment step
to the MSB-unit step (ideal 31/32). It keeps the code with the least
|DNL_b|. The procedure never reads a code width at an odd multiple of 32,
which carries only 1/31 of the bridge error. The nominal code is 8. Figure
3 shows DNL_b against the code for every mismatch sample of the trim bench.

Capacitor errors in this datasheet are taken after trim. The comparator
offset is not trimmed.

3.4 Power-down and wake
-----------------------

PD high resets the logic at once. SAMPLE and the comparator clock go low,
every bottom plate, dummy and VL node returns to VMC, the bootstrap
capacitors stay charged and the comparator stays in reset. No block draws
static current, so the power-down current is leakage. The top plates are
held only by the off sampling switches and follow the input slowly. On
release a two-flop synchroniser passes PD to the sequencer on rising CLK
edges, and the next falling edge opens the first sampling phase, 1.5 to 2.5
periods after the release.

4. Characteristics
==================

The table below gives each figure of the specification with its limit, the
figure measured and the run that made it, the signoff run of .ci/run on a
clean clone. Every transistor figure is from
the schematic with estimated wire loads. Rows whose bench is not built yet
are listed in section 6.

.. list-table::
   :header-rows: 1
   :widths: 34 14 16 12 24

   * - Figure
     - Limit
     - Measured
     - Corner
     - Run (schematic)
   * - SNDR, -1 dBFS sine at 96.875 kHz, 64 conversions, trim code 8
     - at least 54 dB
     - 61.53 dB
     - tt
     - signoff run, sine
   * - Analog power at 200 kS/s (VDDA 0.251, VREFP 0.142, VREFN 0, VMC 0.0001 uW)
     - at most 3 uW
     - 0.393 uW
     - tt
     - signoff run, sine
   * - Twelve conversions from -0.90 to +0.90 V, worst error after offset and gain fit
     - at most 2 LSB
     - 0.48 / 0.48 / 0.72 LSB
     - tt / ss_cold / ff_hot
     - signoff run, twelve
   * - Full scale from the same fit
     - none
     - 0.979 V
     - all three
     - signoff run, twelve
   * - Bridge residual at the kept trim code, worst of 10 mismatch samples
     - at most 0.25 LSB
     - 0.098 LSB
     - ss_cold
     - signoff run, trim
   * - Power-down current, VDDA, VREFP, VREFN and VMC
     - at most 100 nA
     - 68.5 nA (tt 1.7 nA)
     - ff_hot
     - signoff run, wake
   * - Release of PD to the first SAMPLE rise
     - at most 2 us
     - 0.794 us
     - all three
     - signoff run, wake
   * - First code after release against the settled code
     - at most 1 LSB
     - 0 LSB
     - all three
     - signoff run, wake
   * - Comparator input-referred noise (.noise estimate, stretch row)
     - at most 0.5 mV
     - 0.19 / 0.22 / 0.26 mV
     - ss_cold / tt / ff_hot
     - signoff run, comp_noise

The comparator noise is a .noise estimate of the preamplifier frozen at
mid-integration, integrated over the integrator's noise bandwidth, because
ngspice has no periodic noise analysis and its devices are silent in
transient. The power-down design target of 50 nA at ff_hot is missed at
68.5 nA, within the 100 nA limit. Of that, 61.9 nA flows from VDDA and
3.3 nA each from VREFN and VMC; the share of each block has not been
measured.

5. Plots
========

Figure 1 is the spectrum of the 64-conversion sine record at tt, figure 2
the error of the twelve conversions after the offset and gain fit at each
corner, and figure 3 the bridge DNL by trim code at ss_cold. doc/plots.py
makes them from the run folder of a signoff run.

.. figure:: sine_spectrum.png

   Figure 1. Sine record at tt, 64 conversions (signoff run, schematic).

.. figure:: twelve_error.png

   Figure 2. Twelve-conversion error after fit (signoff run, schematic).

.. figure:: trim_dnl.png

   Figure 3. Bridge DNL by trim code, ss_cold, 10 mismatch samples (signoff
   run, schematic).

6. Open items
=============

The rows below are not met or not measured yet, and stand in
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
   * - Drawn and extracted C-DAC array
     - Not drawn yet; every figure here is from the schematic.
   * - Planted faults (two in circuits, one in the layout, one in the logic)
     - Not built yet.
   * - Block benches at the specification's crossings
     - Not run yet.
