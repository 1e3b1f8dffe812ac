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
chip. Its figures come from ngspice on the kit's transistor models, from a
Python model whose parameters come from transistor block runs at the same
corner, and from the stock OpenROAD flow of the logic; section 6.1 says
which is which. The switches, the comparator and the logic's kit cells are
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
  residual of at most 0.084 LSB in ten mismatch samples at ss_cold
  (transistors, extracted array; signoff run of .ci/run, trim).
- A power-down current of 39.2 nA at ff_hot, the worst of four input-pin
  conditions (transistors, extracted array; signoff run of .ci/run, wake).
- A wake from power-down to the first sampling phase in 1.5 to 2.5 CLK
  periods (0.625 to 1.04 us at 2.4 MHz), by the phase of the release. The
  wake bench measures 0.627 us at every corner at the release phase that
  gives the shortest wait (transistors, extracted array; signoff run of
  .ci/run, wake).

- An SNDR after trim of at least 58.35 dB at every corner for 495 of 500
  mismatch instances, and a worst DNL of at most 0.62 LSB at 1.08 V for 495
  of 500 (model; signoff run of .ci/run, model).
- Control logic of 243 cells on sg13g2_stdcell through the stock
  OpenROAD flow, with 8.58 ns of setup and 0.125 ns of
  hold slack at the slow and fast corners (routed; signoff run of .ci/run,
  flow).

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
to a release just after a rising edge, which figure 6 shows. The wake
bench releases PD at the phase that gives the shortest wait and measures
0.627 us at every corner (transistors, extracted array; signoff run of
.ci/run, wake). The long phase, 2.5 periods or 1.04 us, comes from the RTL
timing above; the wake bench does not simulate it. The first sampling phase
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

The DAC steps are read in simulation. On silicon the code is chosen from
output codes instead. For each of the 16 TRIM[3:0] settings, a slow ramp of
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

The two procedures keep the same code when the comparator's threshold does
not depend on its previous decision, since only the code-based one sees
that dependence. On the first 100 of the model bench's 500 instances they
keep the same code in 94, 100 and 99 at tt, ss_cold and ff_hot (model,
signoff sim of the model bench, build/work/model_final). Every instance
where they differ has its balance between codes 7 and 8, where the two
codes' bridge DNL differ by at most 0.011 LSB in magnitude (about 0.11 and
0.12 LSB), below the resolution of a ramp of eight codes a width. The
comparator's threshold after a high and after a low decision differ by at
most 0.029 mV at every corner (comparator_memory row, schematic).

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

6.1 Sources of the figures
--------------------------

Every figure below says where it comes from. "Transistors, extracted array"
is ngspice on the kit's devices with the schematic switches, comparator and
kit cells and the drawn C-DAC array extracted with capacitance only.
"Schematic" is a block bench on the schematic. "Model" is the Python model
(model/), whose parameters come from its own block runs at the same corner
on the extracted array and the schematic blocks (design notes, section 7),
over 500 fixed-seed mismatch instances. "Routed" is the stock OpenROAD flow
of the logic. The figures named "signoff run of .ci/run" come from the
clean-clone run of .ci/run of design notes, section 6; those named "signoff
sim" from the run folder given.

Capacitor errors in the model are taken after trim: each instance is
trimmed by the product's procedure (section 5.3) on its own weights before
it converts. The comparator offset is untrimmed. Its spread is 10.1 mV
sigma at tt (9.8 mV at ss_cold, 10.3 mV at ff_hot), from the kit's
Pelgrom coefficients on the drawn sizes, 8.7 mV of it the input pair; it
shifts the codes by up to 13 LSB at the 99 % instance but does not change
the SNDR or the DNL, and the full-scale check counts it (design review,
finding M3). The comparator noise is a .noise estimate of the preamplifier
frozen at mid-integration, integrated over the integrator's noise
bandwidth, because ngspice has no periodic noise analysis and its devices
are silent in transient. The macro has no feedback amplifier and no
self-biased block, so no stability or start-up row applies.

6.2 Table of rows
-----------------

The table below gives every row of the specification and of the project's
own rows with its limit, the figure, the corner, the source and the run.
Stretch rows are printed and gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 30 12 16 12 12 18

   * - Row and figure
     - Limit
     - Measured
     - Corner
     - Source
     - Run
   * - sndr: SNDR after trim, -1 dBFS sine at 1987/4096 fs, level that 495 of 500 instances meet
     - at least 54 dB
     - 59.19 / 58.35 / 58.87 dB
     - tt / ss_cold / ff_hot
     - model
     - signoff run of .ci/run, model
   * - sndr_stretch: the same figure
     - at least 57 dB (stretch)
     - 59.19 / 58.35 / 58.87 dB
     - tt / ss_cold / ff_hot
     - model
     - signoff run of .ci/run, model
   * - dnl: worst \|DNL\| after trim that 495 of 500 instances meet, at 1.08 V
     - at most 0.8 LSB
     - 0.450 / 0.616 / 0.384 LSB
     - tt / ss_cold / ff_hot
     - model
     - signoff run of .ci/run, model
   * - model_agreement: largest code difference from the transistors on the twelve inputs
     - at most 1 LSB
     - 1 / 1 / 0 LSB
     - tt / ss_cold / ff_hot
     - model against transistors
     - signoff run of .ci/run, twelve
   * - twelve_conversions: worst error after offset and gain fit, -0.90 to +0.90 V
     - at most 2 LSB
     - 0.43 / 0.42 / 0.00 LSB
     - tt / ss_cold / ff_hot
     - transistors, extracted array
     - signoff run of .ci/run, twelve
   * - Full scale from the same fit (design review, findings R2 and R21)
     - 0.96 V budgeted
     - 0.965 / 0.967 / 0.963 V
     - tt / ss_cold / ff_hot
     - transistors, extracted array
     - signoff run of .ci/run, twelve
   * - main_typical: SNDR, -1 dBFS sine at 96.875 kHz, 64 conversions, trim code 8
     - at least 54 dB
     - 60.44 dB
     - tt
     - transistors, extracted array
     - signoff run of .ci/run, sine
   * - analog_power: VDDA, VREFP, VREFN and VMC at 200 kS/s
     - at most 3 uW
     - 0.504 uW
     - tt
     - transistors, extracted array
     - signoff run of .ci/run, sine
   * - bridge_residual: kept trim code, ten mismatch samples
     - at most 0.25 LSB
     - 0.084 LSB (0.001 to 0.084; code 8 in all)
     - ss_cold
     - transistors, extracted array
     - signoff run of .ci/run, trim
   * - pd_current: VDDA, VREFP, VREFN and VMC, worst of four pin conditions
     - at most 100 nA
     - 39.2 nA, both pins at -0.05 V (tt 1.8)
     - ff_hot
     - transistors, extracted array
     - signoff run of .ci/run, wake
   * - wake_start: release of PD to the first SAMPLE rise
     - at most 2 us
     - 0.627 us (0.6273 to 0.6275) at the shortest release phase; up to
       1.04 us (2.5 periods, RTL timing) for a release just after a rising
       CLK edge
     - tt / ss_cold / ff_hot
     - transistors, extracted array
     - signoff run of .ci/run, wake
   * - wake_first_code: first code after release against the settled code
     - at most 1 LSB
     - 0 LSB
     - tt / ss_cold / ff_hot
     - transistors, extracted array
     - signoff run of .ci/run, wake
   * - comp_noise: comparator input-referred noise, rms
     - at most 0.5 mV (stretch)
     - 0.22 / 0.19 / 0.26 mV
     - tt / ss_cold / ff_hot
     - .noise estimate, schematic
     - signoff run of .ci/run, comp_noise
   * - over_range (own): +-1.1 V about VMC, codes not clipped to 1023 and 0
     - 0
     - 0 / 0 / 0 codes
     - tt / ss_cold / ff_hot
     - transistors, extracted array
     - signoff run of .ci/run, twelve
   * - bp_return_charge (own): charge into VREFN on a return to VMC
     - at most 0.03 fC
     - 0.0059 / 0.0007 / 0.0089 fC
     - tt / ss_cold / ff_hot
     - schematic
     - signoff run of .ci/run, bp_switch
   * - vl_reset (own): VL from VMC at the end of sampling
     - at most 0.05 LSB
     - 1.1e-6 / 6.5e-6 / 1.6e-5 LSB
     - tt / ss_cold / ff_hot
     - schematic, extracted array
     - signoff run of .ci/run, lsb_reset
   * - vmc_settle (own): residue with each VMC gate 4 sigma slow
     - at most 0.05 LSB
     - 2.7e-5 / 0.0172 / 0.00077 LSB
     - tt / ss_cold / ff_hot
     - schematic, extracted array
     - signoff run of .ci/run, vmc_settle
   * - array_bridge_dnl (own): bridge DNL at trim code 8, array alone
     - at most 0.25 LSB
     - 0.08 / 0.002 / 0.18 LSB
     - tt / ss_cold / ff_hot
     - extracted array
     - signoff run of signoff/cdac_array.toml in .ci/run
   * - logic_bench, logic_reset: failed checks, outputs unknown after reset
     - 0 and 0
     - 0 and 0
     - none (Icarus)
     - RTL
     - signoff run of .ci/run, logic
   * - flow_setup_slack: worst setup slack, slow and fast Liberty, 5 % derate
     - at least 0 ns
     - 8.582 ns (fast 9.403)
     - slow, 1.08 V, 125 C
     - routed
     - signoff run of .ci/run, flow
   * - flow_hold_slack: worst hold slack, slow and fast Liberty, 5 % derate
     - at least 0 ns
     - 0.125 ns (slow 0.295)
     - fast, 1.32 V, -40 C
     - routed
     - signoff run of .ci/run, flow
   * - flow_violations: routing and antenna violations, unrouted nets
     - 0
     - 0
     - none
     - routed
     - signoff run of .ci/run, flow

The model's figures at each corner, with the median and worst instance and
the share of each error source at the instance that sets the SNDR row, are
in the table below (signoff run of .ci/run, model). The shares are of the
noise and distortion power, each from a run with that source alone; a share
under about 1 % lies within the spread of the quantisation pattern.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Model figure
     - tt
     - ss_cold
     - ff_hot
   * - SNDR: sixth lowest, median, worst of 500, dB
     - 59.19, 60.15, 58.34
     - 58.35, 59.10, 57.69
     - 58.87, 60.00, 58.04
   * - Worst \|DNL\| at 1.08 V: sixth largest, median, worst of 500, LSB
     - 0.450, 0.198, 0.482
     - 0.616, 0.454, 0.713
     - 0.384, 0.156, 0.448
   * - Trim codes kept, and the sixth largest bridge residual, LSB
     - 7 and 8, 0.113
     - 7 and 8, 0.113
     - 7 and 8, 0.108
   * - Shares at the SNDR row's instance: quantisation, capacitor mismatch after trim, comparator noise, kT/C, %
     - 63.7, 24.8, 9.9, 1.6
     - 64.4, 26.2, 8.2, 1.2
     - 60.9, 22.7, 13.4, 2.0
   * - Shares of tracking error and hold droop, %
     - under 0.1, under 0.1
     - under 0.1, under 0.1
     - 0.9, 0.05
   * - Comparator noise (.noise estimate), mV rms
     - 0.220
     - 0.187
     - 0.257
   * - Comparator offset sigma, untrimmed (kit Pelgrom coefficients), mV
     - 10.08
     - 10.09
     - 10.33
   * - Top-plate parasitic of TOPP and TOPN from the block run, fF
     - 28.8, 37.0
     - 29.4, 37.5
     - 28.3, 36.5

The full scale that the extracted array reaches with the estimated route
loads of 4 fF on each top plate stays above the 0.96 V that the top-plate
budget of the plan's design review allows (finding R2),
1.0 V x 16 Cu / (15 Cu + 15/16 Ca + Cpt) with Cpt at most 35 fF. TOPN
carries about 8 fF more than TOPP, 37.5 fF with its route load at ss_cold
(design review, finding M4); the full scale follows both plates.

6.3 Power
---------

The analog power row takes, for each supply, |V x mean current| over the
64-conversion sine record at tt: VDDA 0.327 uW, VREFP 0.173 uW, VREFN 0 and VMC 0.004 uW, 0.504 uW in all against 3 uW. Beside it, the sine bench
prints the charge that each reference draws, sources and takes back in a
conversion, integrated on the solver's own time points. VMC sources charge
while the bottom plates return to it and takes charge back while they
leave it, so its net figure alone understates how hard it is worked; it
also charges the middle nodes of the two sampling switches at each
sampling phase. The table below gives the charge of one conversion at tt
from the same record (signoff run of .ci/run, sine; transistors, extracted
array).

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

The logic runs on VDDD and is outside the analog row. In conversion at
200 kS/s it draws 9.35 uW at typical, 1.2 V and 25 C, or 46.8 pJ a
conversion, 61 % of it in the registers and 28 % in the clock tree. This is
OpenROAD's report_power of the routed logic with every pin's switching taken
from a gate-level simulation of the routed netlist over 16 whole
conversions after a wake (80 us), with fixed-seed random codes (flow bench;
routed). The simulation uses the kit's cell models without delays, so
glitch power is left out. In power-down with CLK running the logic draws
7.48 uW, almost all of it in the clock tree and the registers' clock pins,
so a system that holds the macro in power-down should also stop CLK. The
estimate from propagated activity, with CLK toggling twice a period, COMP
0.5 times a period and PD static, is 13.8 uW. The macro's total power in
conversion at 200 kS/s is therefore about 9.9 uW, of which the analog part
is the figure of the analog_power row. The routed logic has 243 cells of
3687 um2 on a 128.6 um square die.

7. Plots
========

doc/plots.py draws figures 1, 2, 3, 7, 8 and 9 from the run folder of the
clean-clone signoff run of .ci/run (design notes, section 6), and
layout/cdac_array_png.py draws figure 4 from the array's GDS.

.. figure:: sine_spectrum.png

   Figure 1. Spectrum of a -1 dBFS sine at tt: the transistors' 64
   conversions near 96.875 kHz (sine bench, extracted array) and the
   model's 4096 conversions at 1987/4096 fs of the instance that sets the
   SNDR row (model bench).

.. figure:: twelve_error.png

   Figure 2. Twelve-conversion error after fit at each corner (twelve
   bench, transistors, extracted array).

.. figure:: trim_dnl.png

   Figure 3. Bridge DNL by trim code at ss_cold, ten mismatch samples (trim
   bench, transistors, extracted array).

.. figure:: model_dnl.png

   Figure 7. DNL and INL of the instance that sets the DNL row at 1.08 V at
   each corner (model bench).

.. figure:: model_sndr.png

   Figure 8. SNDR after trim of the 500 mismatch instances at each corner
   (model bench).

.. figure:: power.png

   Figure 9. Analog power by supply and the charge of each reference a
   conversion at tt (sine bench, transistors, extracted array).

.. figure:: cdac_array_layout.png

   Figure 4. The C-DAC array: 10 x 10 units of 6.7 um, the columns VLP VLN
   TOPN TOPP TOPP TOPN VLN VLP with a ring of dummies, Ca and the trim bank
   of the P side above and of the N side below (layout/cdac_array.tcl).

8. Open items
=============

The items below are not met, and stand in signoff/pending with their
reasons and best figures.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - State
   * - Device voltages of the bootstrap switch (design review, finding R14)
     - 1.371 V at ff_hot with a pin at -0.05 V (1.339 V with the pins within
       full scale), and 1.39 V and 1.37 V at the crossings at 1.32 V, above
       1.32 V. Three redesigns are recorded; the best reached 1.343 V at
       ff_hot at block level with half again the tracking error, and is not
       in the product (design notes, section 3.3).
   * - CPU cost of the whole converter (design review, finding R25)
     - Not halved: three recorded attempts on the simulator's tolerances either stopped on a timestep or moved codes, and none is kept. The clean-clone .ci/run took 104 minutes on 8 cores against the architecture's aim of 30 (design notes, sections 1.7 and 6).
