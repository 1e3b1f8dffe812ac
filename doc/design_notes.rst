..
   ----------------------------------------------------------------------------
   design_notes.rst
   Design failures met, with their causes and fixes
   ----------------------------------------------------------------------------

========================
bogbean-sar design notes
========================

Each note gives a failure met while designing, its cause and its fix. The
runs named are signoff sim runs of the bench at the corner given, on the
schematic.

1. Whole converter
==================

1.1 Operating point of the whole converter
------------------------------------------

The first sine run lost two of eight segments. One failed its operating
point (gmin and source stepping, then the transient operating point), the
other stopped with "timestep too small" 29 us into the run. The top plates
and the open trim capacitors have no DC path but subthreshold leakage. The decks now set ``rshunt=1e12``: 1 TOhm from every
node to ground. On a top plate at 0.5 V it draws 0.5 pA, which moves the
held charge by under 0.001 LSB in a conversion, and it adds well under 1 nA
to the power-down current. The rerun converted all 64 samples.

1.2 Metastable SR latch in power-down
-------------------------------------

The first wake run at ff_hot read 25.3 uA of power-down current. The
operating point had put the comparator's SR latch at its metastable balance
(both outputs at 0.615 V), and with CMPCLK low in power-down nothing
resolved it. A .nodeset did not move it. The decks now start the latch with
``.ic`` at OUTP low, as noise would put it in one state or the other in
silicon, and the figure fell to 68.5 nA. The latch has no reset input, so
its power-down state is either of its two static states.

1.3 CPU cost of the whole converter
-----------------------------------

The timing bench (``make timing``) converts four inputs at tt after a
power-down release. It gave 35.1 CPU seconds and 3862 time points for each
conversion, with 3787 rejected time points in all, on 462 transistors and
110 MIM capacitors. The sine record of 64 conversions therefore runs as
eight segments of nine conversions (one lead-in), each about 6 CPU minutes,
and the twelve-conversion record as three segments of five. No single run
exceeds 15 CPU minutes. The sine bench took 9.5 minutes of wall time and 56
CPU minutes on 8 cores. The whole of .ci/run (make check) on a clean clone
with an empty HOME took 16.5 minutes of wall time and 123 CPU minutes on 8
cores, so a machine with 2 cores needs a little over an hour. Those figures
are of the schematic array; section 1.5 gives the cost on the extracted
array.

1.4 Timestep stops at a comparator decision
-------------------------------------------

Two whole-converter runs of about forty-five stopped with "timestep too
small; cause unrecorded" about 8 ns after a CMPCLK rise, while the
comparator resolved: one sine segment at 29.2 us and the wake bench at tt
at 19.6 us in the first signoff run. The second case repeats exactly from
its deck, and any change of method, tolerance or step limit, or a wire load
moved on the comparator output, lets it pass, so no one node is at fault.
The benches now run such a segment once more with the trapezoidal method,
and print fallback_runs; a second stop fails the bench. The wake bench at
tt passes that way in the signoff run of .ci/run (fallback_runs = 1).

1.5 CPU cost on the extracted array
-----------------------------------

With the array extracted and the new switch cells (about 730 transistors),
the timing bench at tt (signoff sim, build/work/main/timing_tt) gave 90.9
CPU seconds and 3863 time points for each conversion, against 35.1 s and
3862 points on the schematic: the points are the same, each costs 2.6 times
more. A sine segment of nine conversions would take about 13.6 CPU
minutes by that figure, and took 17.5 CPU minutes in the clean-clone
signoff run, with the other benches on the same cores, over the 15-minute
limit of one run. The sine record now runs as sixteen segments of five
conversions (one lead-in), about 7.6 CPU minutes each; that split was made
after the clean-clone run and has not been run yet.

1.6 Timestep stops at ss_cold
-----------------------------

The first twelve-conversion run at ss_cold on the extracted array (signoff
sim, build/records/twelve_nominal) lost one segment: Gear stopped with
"timestep too small" at 5.42 us and the trapezoidal rerun at 9.60 us, both
with the cause unrecorded. The same deck with half the relative tolerance
(reltol 5e-5) ran to the end and converted; Gear with abstol 1e-13 and
chgtol 1e-16, and the trapezoidal method with those tolerances, ran past
both places until they were stopped at 10.8 and 13.3 us to free the cores. A stopped
segment now reruns with reltol 5e-5, then with the trapezoidal method, then
with the tighter current and charge tolerances, and fails only if all four
decks stop. In the clean-clone signoff run of .ci/run with the first
sampling switch, the twelve-conversion
bench at ss_cold and at ff_hot each reran one segment that way
(fallback_runs = 1) and converted within 0.48 LSB of the fit.

The trim bench first ran all sixteen trim codes in one ngspice run, which
signoff voids on any ngspice error. In the clean-clone CI run, mismatch
sample 2 at ss_cold stopped with "timestep too small" at the 800 ns control
edge of trim code 11, so bridge_residual had no value in that sample; half
the relative tolerance moved the stop to sample 8. The bench is now a
command (benches/trim_run.py) that runs the deck once for each code, each
its own ngspice process with the sample's header and so the same mismatch,
and reruns a stopped code alone through the fallbacks above. At ss_cold
with ten samples and the first sampling switch (signoff sim,
build/work/trim10) sample 2 reran three
codes with reltol 5e-5 and every sample was measured: the kept code was 8
in all ten and the residual 0.0043 to 0.0686 LSB against 0.25 LSB. The
sixteen runs go in parallel, so the ten samples took 12.8 minutes of wall
time and 89 CPU minutes.

1.7 Where the CPU time goes
---------------------------

The converter holds about 870 transistors: 560 in the sixteen bottom-plate
switches, 80 in the two trim banks, 80 in the twenty control buffers, 50 in
the sampling switches, 40 in the dummy switches, 26 each in the comparator
and the LSB resets and 8 in the comparator's load cells. ngspice's own
account of the timing bench at tt (rusage, build/work/timing_side, before
the control buffers) gives 87 to 89 % of the CPU time to evaluating the
devices and 1.4 % to solving the matrix, so the device count and the
number of Newton iterations set the cost, not the solver. Each conversion
takes 3985 time points and 3.3 iterations a point, and 22 % of the points
are rejected. 86 % of the points lie within 17 ns after a clock edge: the
comparator decision after the rising edge, and the bottom-plate switches'
break-before-make chains and the DAC step after the falling edge. ngspice
also lowers trtol from 7 to 1 for the whole circuit whenever an XSPICE
device is present, so the converter runs its time steps seven times
tighter than any block bench.

The attempts below ran the timing bench's deck at tt side by side with
today's deck at the same load (folders /tmp/var, outside the project), and
each is compared as a ratio of CPU seconds. Today's deck took 606 CPU s
for its 4.46 conversions, with the codes 882, 353, 538 and 62.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 42

   * - Change
     - CPU
     - Points
     - Result
   * - trtol back at 7 (set xtrtol=7)
     - 0.65
     - 0.56
     - Codes 881, 353, 538, 63, within 1 LSB. With the control buffers the
       Gear run stopped with "timestep too small" 7 ns after a SAMPLE rise,
       as the sampling switch's latch turned on, and its rerun at reltol
       5e-5 took as long as today's deck; trtol 3 stopped at the same
       place on today's deck. Not kept.
   * - reltol 1e-3 with cshunt 1e-16
     - 0.58
     - 0.50
     - Codes 882, 352, 539, 62: two codes move by 1 LSB. Not kept, since
       the looser tolerance moves decisions at the level of an LSB.
   * - trtol 7 with reltol 1e-3 and cshunt 1e-16
     - 0.35
     - 0.28
     - Codes 883, 352, 542, 63: one code moves by 4 LSB. Not kept.

The trapezoidal method with trtol 7 took 0.51 of the CPU time and moved
two codes by 2 LSB, trtol 2 took 0.82 of it, and the KLU solver failed the
operating point at reltol 1e-4. No attempt halved the cost without moving
the codes, so the converter keeps its tolerances, and the cost stays open
in signoff/pending with these figures. The control buffers of finding R24
add 80 transistors and about 13 % more time points a conversion (4495
against 3985). With them, the route loads, the wider VMC gates and the
power-down input of the sampling switch, the timing bench at tt took 149.8
CPU seconds a conversion against 117.5 for the previous design, run within
the same half hour (build/work/timing_final here and the same bench on the
previous commit); the second run shared the cores with the clean-clone CI
run for its last minutes, so the ratio of 1.27 is an upper bound, and the
ratio of time points is 1.13. At ss_cold the Gear run stopped with
"timestep too small" 11 ns after a SAMPLE rise, at the sampling switch's
turn-on, as trtol 7 had done at tt, and its rerun at reltol 5e-5 converted;
the cause within the switch's latch was not found.

Each runner now starts a fixed number of ngspice processes: the sine four,
the twelve-conversion bench and the trim bench two for each corner or
sample, the wake and timing benches one, and make check runs four benches
at a time (signoff run -j 4), so that the whole run holds about one
process a core on 8 cores where it reached 52 before.

1.9 Halving the sign-off's CPU time
-----------------------------------

The clean-clone .ci/run of 67b9cef took 292 CPU minutes by the kernel's
account (design review, finding R28). Five changes cut it, each measured
with /usr/bin/time or the shell's times, not with ngspice's own account,
which gives elapsed time and reads high under load.

1. Segments convert from the power-down release with no lead-in
   conversion, and stop 100 ns after their last DRDY fall in place of one
   and a half periods later. The sine record runs 64 conversions in place
   of 80 (16 segments of 21.6 us of simulated time in place of 28.8 us),
   and the twelve-conversion bench 14 a corner in two segments of seven in
   place of 18 in four. The wake rows show that the first code after a
   release equals the settled code at every corner, and the timing bench,
   whose first conversion follows a release, gives the codes 883, 352, 538
   and 61 at tt with the new cells, the same as before.
2. The bottom-plate switch has 18 devices in place of 35 and the trim bank
   20 in place of 40 (section 3.12), so the converter holds 559
   transistors in place of 870. The timing bench at tt took 80.3 CPU s a
   conversion before (signoff sim, the commit before these changes, alone
   on the machine) and about 45 s after, with the stack equaliser (two
   corners in 401.5 CPU s for 8.9 conversions, build/work/timing_final);
   the time points a conversion stay at 4520 against 4495.
3. The trim deck caps its time step at 20 ns in place of the 1 ns print
   step, which alone set two thirds of its 1238 time points; one run went
   from 12.7 to 6.1 CPU s with steps within 0.5 uV of 60 mV. With the new
   cells the trim bench at ss_cold with its ten samples took 757 CPU s
   against 2740 s before (build/work/trim_final), and it kept code 8 in
   nine samples and code 7 in one, with the residual at most 0.122 LSB.
4. The model's droop table is interpolated with numpy's interp, within
   2e-11 of the old result, and the model bench's code-based trim covers
   100 instances; the bench's ngspice children took 50 to 54 CPU s a
   corner.
5. Each runner sizes its ngspice pool from the cores that the process may
   use and from BENCH_JOBS, the number of benches that make check lets
   signoff run at once (one for two cores): on two cores one bench runs at
   a time with two ngspice processes, on eight cores four with two each.

A larger trtol was tried a fourth time. ngspice lowers trtol from 7 to 1
whenever an XSPICE device is present, and set xtrtol=7 restores it. With
the earlier comparator the timing bench at tt took 0.65 of the CPU and moved
one code by 1 LSB, but the same deck at ss_cold stopped with "timestep too
small" at 18.34 us, 11 ns after a CMPCLK rise, in the latch's regeneration
(the stack node rising from 0.59 to 0.91 V within the failing step); the
default deck at ss_cold stopped there too, at 15.43 us, and a transient
iteration limit of 100 did not help. With the stack equaliser xtrtol=7
stopped at the first or second comparator decision at both tt (4.17 us)
and ss_cold (4.59 us), while the default tolerances ran both decks to the
end. It is not kept. These runs used copies of the timing deck in a
scratch folder outside the project.

1.8 Top-plate wiring imbalance
------------------------------

The extracted array puts 13.7 fF of wiring to ground on TOPP and 20.6 fF on
TOPN (array_bridge bench, build/work/array_r22), so the N side's top plate
carries about 0.6 % more capacitance. The top plates sample the pins
directly, and a DAC step moves the two sides by equal and opposite charges,
so each side's step is divided by its own capacitance. The differential
step is therefore scaled by a common factor, a gain change that is the same
for every code, and the common mode of the two plates moves by about 0.3 %
of the differential DAC voltage, at most about 1.5 mV in a conversion. The
comparator's input pair sees that as a common-mode shift far inside its
range, so the placement stays as it is. The estimated route loads at the
top level are 4 fF on each top plate, 2 fF on each VL and 3 fF on each bit
line, about 40 um of top metal, 20 um and 30 um of lower metal from the
array's edge to the blocks beside it.

2. Capacitor array and trim
===========================

2.1 Trim centre
---------------

With Ca drawn at 7.24 x 7.24 um, the trim bench at tt found the bridge
balance near code 5.9 instead of 7.5, because the parasitic on VL was
larger than estimated. Ca is now 7.28 x 7.28 um (80.7 fF, 1.18 Cu), which
puts the balance between codes 7 and 8. A trim step moves the bridge DNL
by 0.18 to 0.26 LSB in that run, against the planned 0.244 LSB.

2.2 Uneven trim steps
---------------------

The step from code 7 to code 8 is 0.26 LSB where its neighbours are near
0.19 LSB. The drawn Ct sizes step evenly (10.0 fF each), but an open trim
switch leaves its drain junction, about 1 fF, in series with its Ct and so in
Cc. Code 7 leaves one switch open and code 8 three, so that step adds about
12 fF where a step of the 1 Ct bit adds about 9 fF. The worst residual at
the kept code is half the largest step, 0.13 LSB, within the 0.25 LSB limit,
so the junctions stay as they are. Since an open Ct returns to VL (section
3.7), no junction is in series with it; each step is now about 0.5 fF short
of its Ct and the step from code 7 to 8 is 11.2 fF.

2.3 Drawn array and its parasitics
----------------------------------

The array is drawn as one 10 x 10 grid of units, the 62 active units and
two dummies in the middle 8 x 8 and a ring of 36 dummies, with the columns
VLP VLN TOPN TOPP TOPP TOPN VLN VLP so that every bit of both sides has
its centroid at the grid centre. Its C-only extraction (signoff extract of
signoff/cdac_array.toml) puts 22.7 fF of wiring on TOPP and 29.5 fF on
TOPN, of which about 10 fF a side comes with the 16 units' own top plates;
TOPN pays about 4 fF more for the VSSA lines beside its columns, and no
placement was found that shares that cost evenly with every bit centred.
VLP and VLN carry 38.4 and 38.6 fF, which the trim absorbs. The bottom
plates carry 13 to 64 fF of wiring, where the schematic had estimated 3 to
10 fF; bit 8 with 52 fF still settles to 0.1 LSB in 83 ns at ss_cold in the
bp_switch bench.

2.4 Trim centre on the extracted array
--------------------------------------

On the extracted array with the new trim and reset switches, the trim
bench (outside CI, build/work/main/trim_x) found the balance at code 7.71
at tt, 7.99 at ss_cold and 7.37 at ff_hot with Ca at 7.27 um. With Ca at
7.28 um (build/work/main/trim_x2) the balance moved to 8.00 at tt, past the
middle of the range. Ca stays at 7.27 um, so the balance at tt lies between
codes 7 and 8 and the nominal code 8 is within 0.18 LSB of the balance at
every corner.

3. Blocks
=========

3.1 Leakage and channel length
------------------------------

On this kit a narrow lv NMOS leaks more at a longer channel: 0.15/0.13 um
leaks 0.29 nA at ff_hot with 1.32 V across it, 0.15/0.5 um leaks 3.3 nA.
The switch drivers therefore use minimum devices, and PMOS that are off in
power-down use 0.2 um, where PMOS leakage falls with length.

3.2 Comparator
--------------

The first preamplifier drew 7 uA a side at tt, because its input pair sat
in moderate inversion under a wide tail switch. An always-on long tail
device (0.15/1 um) now sets 3 to 8 uA over the corners, with a minimum
clocked switch below it; the tt noise estimate fell from 0.32 to 0.22 mV.
Its leakage at ff_hot was 9 nA until the minimum-length tail switch and
0.2 um PMOS brought it to 3.0 nA. The noise bench first took the
integration time and the firing voltage from a table chosen by supply,
which a crossing at another temperature or process read wrongly. It now
runs a transient on one copy of the comparator in the same deck and
freezes a second copy at the measured point; at tt, ss_cold and ff_hot it
measures 4.28, 7.53 and 3.08 ns, as the table had, and the same noise.

3.3 Bootstrapped switch
-----------------------

The first cut tracked with 0.26 to 0.34 LSB of error, because the device
that grounds the boost capacitor's bottom plate pulled it down before the
switch gate fell, drawing a signal-dependent charge from the input through
its 1 kOhm source. Weak charging and grounding devices with a strong gate
discharge cut the error to about 0.04 LSB. Power-down leakage was 7.4 nA a
switch at ff_hot until the PMOS that are off in hold were lengthened, and
is now 1.95 nA.

That switch pulled its boosted gate, up to VIN + VDDA, to ground through
one cascode, which put up to 1.85 V across it at turn-off (ff_hot, pin at
VDDA); no sizing keeps such a path within 1.32 V. The gate now discharges
onto the boost capacitor's bottom plate through a latch that floats on the
boost capacitor and is flipped by a capacitive kick from sample_b. The
failures met on the way, each with its fix:

- Lowering the bottom plate before the gate made the switch open at an
  input-dependent instant (390 to 620 ps at ss_cold, 0.2 LSB of tracking
  error). The floating latch opens it within 20 ps of one instant at every
  input level.
- A single-device keeper to the bottom plate and the start device absorbed
  the kick, so the latch did not flip. The keeper is two minimum devices in
  series and the start device is gone.
- The gate charge lifted the bottom plate by more than 1 V at turn-off.
  150 fF to VSSA and 20 fF driven by the falling sample_true hold it within
  0.05 V of VIN.
- A fast drop of the boost island left top_control up to 0.3 V above ct.
  The drop now follows a 2 ns gate ramp, and xfollow ties top_control to ct
  above VDDA.
- Weakly driven inner nodes were coupled 25 to 50 mV beyond the rails on
  the edges. Loads and stronger pull-ups keep them within 20 mV.
- Long-channel choices raised the hold current to 6.7 nA at ff_hot. Smaller
  devices bring it to 2.45 nA a switch.

The bootstrap bench now reads 1.26 V at tt, 1.18 V at ss_cold and 1.371 V
at ff_hot as the largest voltage across any two terminals of a device
(1.85 V before), and 1.339 V at ff_hot with both pins within full scale.
The rest above 1.32 V is edge overshoot of inner logic nodes, and with a
pin at -0.05 V the devices between VDDA and a node that follows the pin see
VDDA + 0.05 V. The boost capacitor grew to 220 fF to keep Ron at 523 Ohm
at ss_cold.

Second redesign for design review R14, at block level only (branch
r14, bootstrap bench at ff_hot and at the two 1.32 V crossings, runs in
that tree's build/work/r14_a2, r14_a3, r14_a3b and r14_a3c). The devices
above 1.32 V in the product's switch were of three kinds: those between
VDDA and a node that follows a pin at -0.05 V (xbottom_cascode,
xcontrol_set, xfollow and, for 2 ns after turn-off, xcharge), the middle of
the clamp detector's stack, which floats and settled 70 mV below VSSA in
hold, and edge overshoot of 10 to 40 mV on the control nodes. The steps and
their results:

- Stacking xcontrol_set, adding a PMOS under xfollow gated by sample_b,
  gating the cascode from sample_b and pulling clamp_enable low in track:
  1.348 V at ff_hot, but 1.42 V at ss with fast passives, from the
  detector's floating middle and from ground_middle, which now floats in
  track and was coupled 0.1 V below VSSA at turn-on.
- One longer device in place of the detector's stack and 6 fF on
  ground_middle: 1.348, 1.363 and 1.371 V; the hold current of one switch
  at ff_hot rose from 2.78 to 4.97 nA.
- A series PMOS under xcharge: failed, its middle node followed ct to
  1.8 V at turn-off; removed.
- The cascode gate from a follower one threshold below sample_b: 1.343 V
  at ff_hot (edge overshoot only), 1.36 and 1.37 V at the crossings, from
  xcharge with the gate at a pin below VSSA for 2 ns after turn-off and
  from ground_middle. The hold current rose to 6.9 nA and the hold droop
  at ss with fast passives from 0.15 to 0.52 LSB, read as a higher trip of
  the clamp detector; longer detector devices were set to restore it but
  not run.

None of these is in the product: the last set was not run at tt, ss_cold
or in the converter.

A third redesign for R14 took VDDA off the devices that face a pin at
-0.05 V in track: the island cascode took its gate from sample_b with
ground_middle held a threshold below VDDA, and xcontrol_set and xfollow took
a node that sits at VDDA in hold and is kicked down and up with sample_b.
At block level only (signoff sim of the bootstrap bench on the records
configuration at tt, ss_cold, ff_hot and the two 1.32 V crossings, and of
bootstrap_hold at the three corners, runs build/work/r14c_base_* and
r14c_v4_* in that work tree), the largest device voltage fell from 1.371
to 1.343 V at ff_hot and to 1.353 V at ff with slow passives, but the
figure with the pins within full scale stayed at 1.339 V, and ss with fast
passives still read 1.393 V from the clamp detector at turn-on. What
remains above 1.32 V is the island coupled 20 to 25 mV below VSSA by pin
steps in hold, sample_b 19 mV below VSSA at turn-on, and cb a turn-off step
above a pin at VDDA; VDDA itself rings to 1.3204 V behind its 50 Ohm source.
The tracking error rose by about half at every corner (0.033 to 0.049 LSB
at tt, 0.034 to 0.050 LSB at ff_hot) and the power by 5 to 7 %, so the
change is not in the product. With three redesigns recorded, the row
bootstrap_device_voltage stays in signoff/pending with the product's
1.371 V and the best attempt's 1.343 V.

3.4 Junction areas
-------------------

The kit's MOS subcircuits compute source and drain areas when none are
given. An operating point of the whole converter shows, for example, 0.68
um2 on each side of the 2 um VMC switch of bit 8 and 1.02 um2 on the input
side of the 3 um sampling switch (two fingers, shared drain), so the
schematics carry their junctions.

3.5 Hold leakage at ff_hot
--------------------------

The first sampling switch (3/0.13 um) leaked about 1 nA/um at 70 C. With
the held top plates at opposite rails the held difference drifted by up to
3.8 LSB over a 4.2 us hold in the switch bench at ff_hot. In the converter
the top plates move to VMC within the first comparisons, where the
cross-coupled dummy cancelled the leakage only as well as the switch and the
dummy matched: the bootstrap_hold bench, with the top plates near VMC and
the pins at 0 and 1.0 V, read 0.12 LSB nominal and up to 1.72 LSB in five
mismatch samples at ff_hot.

A first T-switch, whose middle node followed the higher pin in hold,
removed the droop but put up to 1.49 V on its middle-node devices and
pulled the gate to -0.16 V at ff_hot, and was not adopted. The second,
adopted, clamps the middle node to VMC (design review, finding R9 and
section 5). Two NMOS in series, 12 and 4 um (1/12 + 1/4 = 1/3, the Ron of
the old 3 um device), share the bootstrapped gate; the smaller sits on the
plate, where its junction, charge injection and early leak count. The boost
capacitor grew from 220 to 410 fF, the anchor from 150 to 290 fF, the
compensation capacitor from 20 to 38 fF and the gate pull-down from 0.6 to
1.2 um, for about 1.7 times the gate charge. The failures met on the way,
each with its fix:

- A clamp driven by ground_enable alone would close while the gate is still
  at the sampled level and turn the output device on for VIN above VMC.
  The clamp closes on a detector of cb tripping near 0.4 V, and a second
  device on sample_b opens it before the gate rises.
- A detector on ground_middle tripped with the gate still at 0.79 V, a
  cascode drop above it. It watches cb.
- With a bare middle node the turn-off charge dropped it by 0.3 V, the
  output device conducted again and the plate lost 12 mV in place of 5
  (ff_hot). 200 fF of MIM on the middle node keeps the step at 40 to 75 mV.
- A single 0.5 um detector pull-down leaked 0.77 nA in hold; a stacked pair
  of 0.15 um devices replaces it. Its middle node coupled to -0.03 V and
  put 1.35 V on the upper device; minimum devices and a 1 fF load hold it.
- A mirrored T dummy doubled the early droop (1.84 LSB) and the VMC current
  (12.4 nA) and put 7.0 fF on VOUT. The T has no dummy: the held middle
  node blocks the pin's steps.
- A wider island ground path and a slower clamp enable gained no tracking
  and raised power and stress; both were taken back. The gate pull-down at
  0.6 um leaked less but raised the tt gate-source voltage to 1.266 V; it
  stays at 1.2 um.

The bootstrap_hold bench at ff_hot now reads at most 0.0011 LSB of held
droop in the same five samples. Until the first DAC step, 417 ns after
sampling, the plates stand at the pin levels and a plate near 0 V still
leaks through the output device: 0.71 LSB nominal and 0.65 to 1.06 LSB in
the five samples with the pins at 0 and 1.0 V (1.17 to 1.41 LSB with the
first switch), 0.17 LSB at 0.05 and 0.95 V. The bootstrap bench reads
0.033, 0.016 and 0.033 LSB of tracking error (tt, ss_cold, ff_hot; 0.012,
0.018 and 0.011 before), Ron 352, 516 and 297 Ohm, feedthrough 0.006,
0.0006 and 0.20 LSB (0.375 at ff_hot before), and the same largest device
voltages within 0.1 mV. The pair draws 0.061 uW at tt (0.039 before) and
about 10.8 nA from VMC in hold at ff_hot with the pins at 0 and 1.0 V. These
block figures are signoff sim runs on the schematic (build/work/hold in the
work tree of the change: base_* before, final_* after).

3.6 Bottom-plate switches
-------------------------

The first bottom-plate switch carried up to 0.033 fC of shoot-through from
VMC into VREFN on each return (ff_hot), because its VMC enable rose one gate
after the input while the VREFN gate fell after two. VMC now waits for
both reference gates through a four-input NAND, and each reference gate
waits for the VMC gate to open, which leaves 0.008 fC or less. The 18
bottom-plate and dummy switches drew 55.7 nA in power-down at ff_hot,
mostly through single off NMOS in their gates; stacked pairs and 0.5 um
PMOS on every device that is off in power-down bring them to 25.2 nA. The
lsb_reset bench then stopped with "timestep too small" at bit edges, at
the bare middle nodes of the stacked devices; 0.2 fF wire loads on those
nodes let Gear pass, with a trapezoidal rerun behind it.

A planted fault that removes only the VMC wait in both cells moved the
return charge from 0.006 to 0.010 fC at tt, too little to see, because the
reference gate already lets go a stage before VMC closes. The planted
circuit fault therefore takes the dummy's VMC NMOS from the buffered input,
which reads 0.09 to 0.23 fC against a limit of 0.03 fC.

3.7 LSB-node reset and trim switches
------------------------------------

VL settled with a 253 ns tail at ss_cold and kept 1.1 mV after 833 ns of
sampling, because the 0.5 um reset and bit 4's 0.3 um VMC gate on 8 units
set the slowest mode. A 2 um reset pair and LSB-segment VMC gates of 1.2,
0.6, 0.3 and 0.3 um give 43 ns, or 71 ns with the reset NMOS at half width;
the pair adds 2.4 fF to Cc. Open trim plates floated 0.25 to 0.5 V away
from VL. They now return to VL through a minimum transmission gate and stay
within 0.001 mV of VL once the DAC settles.

3.8 Sampling switch in power-down
---------------------------------

In hold and power-down the T-switch's middle clamp held switch_middle at
VMC, so with a pin below ground the 12 um input device drew current from
VMC: 48.6 nA a switch at ff_hot with the pin at -0.05 V (bootstrap_hold
bench with its power-down case on the previous cell, signoff sim at
ff_hot, schematic). A first fix put an NMOS gated by an inverted PD in
series with the clamp, but that device had its gate at VDDA while
switch_middle fell about 0.05 V below a pin at -0.05 V at turn-off, and the
bootstrap bench at tt read 1.298 V across it. PD now cuts the clamp
detector's pull-up and holds clamp_enable at VSSA, so the clamp is open in
power-down with nothing in series with switch_middle, which then follows
the pin through the input device's leak. The same run on the new cell reads
0.75 nA from VMC at -0.05 V and at most 0.25 nA at 0, 1.0 and 0.66 V, with
2.72 nA from VDDA and at most 1.32 V across any device. The clamp closes
within 20 ns of the release. The bootstrap bench at tt, ss_cold and ff_hot
reads the same tracking error, Ron, feedthrough and device voltages as
before, with 0.31 nA more hold current a switch at ff_hot, the leak of the
new pull-down while PD is low. In the converter the wake bench at ff_hot
(signoff sim, build/work/wake_ff, extracted array) reads 39.1 nA with both
pins at -0.05 V, 33.6 nA with both at 0 V, 34.3 nA with the pins at 0 and
1.0 V and 34.6 nA near VMC, against about 128 nA with both pins at -0.05 V
before.

3.9 VMC gates under threshold mismatch
--------------------------------------

A VMC gate pulls its bottom plate back to VMC after the top plate's kick
with only about 0.1 V of overdrive at ss_cold, and a small gate also has a
large threshold sigma: the kit gives 3.9 mV um, so 4 sigma of a 0.3 um gate
is 79 mV. The vmc_settle bench steps bit 8 of one DAC side with the top
plate floating and lowers one switch cell's VDDA at a time by 4 sigma of its
VMC NMOS, which lowers that gate's drive by the same amount. With the
previous widths the worst residue half a period after the step was 0.297
LSB at ss_cold, from bit 5 (0.3 um), and 0.227 LSB from bit 6 (0.5 um),
while tt and ff_hot read under 0.001 LSB. Bit 5's VMC gates are now 0.5 um
and bit 6's 0.8 um, and the worst residue is 0.017 LSB at ss_cold (bit 2),
2.3e-5 LSB at tt and 7.7e-4 LSB at ff_hot (signoff sim of vmc_settle at
each corner, schematic switches on the extracted array). The row is met,
so the model needs no settling term. A second size, 0.6 and 1 um, left
0.0004 LSB in a reduced deck at ss_cold and was not kept, since the first
already meets the row with margin. The bottom-plate plate read from the
waveform at ss_cold agrees with each figure (bit 5 at 9.29 mV before,
bit 2 at -4.30 mV after).

3.10 Control buffers
--------------------

The logic's outputs reached the switch cells through ideal bridges with
100 ps edges. Kit buffers at transistor level on VDDD now sit between the
bridges and every analog input the logic drives: sg13g2_buf_2 on SAMPLE,
which carries both sampling switches, both LSB resets and about 10 fF of
wire, and sg13g2_buf_1 on CMPCLK, the sixteen UP and DN lines and both
dummy lines, each of which drives one or two small input inverters. The
timing bench reads the SAMPLE edges at the switches, 10 to 90 % of VDDD:
75 ps rising and 57 ps falling at tt, and 107 and 85 ps at ss_cold (signoff
sim of the timing bench, build/work/timing_final, extracted array). The
codes of its four conversions are 883, 352, 538 and 61 at tt and 882, 353,
538 and 62 at ss_cold, against 882, 353, 538 and 62 at tt before the
buffers, the route loads and the wider VMC gates.

3.11 Comparator memory
----------------------

The comparator's threshold after a decision is measured by the bench
comparator_memory (benches/model_offset.sp, also run by the model's block
runs). Its inputs sit on floating top plates, 1.1 pF of MIM a side driven
through its bottom plate with 33 fF to ground, which kit transmission gates
set to VMC once. A large input sets the first decision, and the threshold of
the next comparison is found by bisection to 10 uV on the plates.

On a large input the losing side's latch input PMOS never conducts, so its
stack node ends the decision near 0.3 V while the other sits at VDDA. No
device reset the stack nodes: they met only through the cross PMOS's
subthreshold current, which at ss, 1.08 V, 0 C does not finish within the
208 ns reset phase, and the side whose stack started higher fired first.
Before the next comparison the stacks read 0.148 and 0.361 V after a low
decision and 0.361 and 0.341 V after a high one; every other node agreed
within 10 uV, and the plates came back within 3 uV at tt and ss_cold and
14 uV at ff_hot. A minimum NMOS (xmstack_equal, gate clock_bar) now joins
stack_p and stack_n in reset, and both stacks read 0.36418 V before either
comparison. NMOS resets of each stack to VSSA removed the memory as well,
but cost about 22 fJ more a comparison at ss_cold, because the latch input
PMOS still conduct when reset begins.

The table below gives the comparator's figures before and after the fix
(schematic, signoff sim, build/signoff/before_* and final_* of the
comparator work folder). Noise is a .noise estimate, and the offset sigma
comes from the kit's Pelgrom coefficients on the drawn sizes through the
preamplifier gain of the memory deck (model).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Memory, mV, before
     - 0.019
     - 0.697
     - 0.010
   * - Memory, mV, after
     - 0.019
     - 0.029
     - 0.010
   * - Noise, mV, before and after
     - 0.220, 0.220
     - 0.187, 0.187
     - 0.257, 0.257
   * - Decision time for 1 mV, ns, before and after
     - 5.65, 5.69
     - 10.27, 10.07
     - 4.10, 4.13
   * - Energy a comparison, fJ, before and after
     - 99.7, 101.2
     - 69.5, 70.4
     - 148.6, 149.9
   * - Offset sigma, mV, after
     - 10.09
     - 9.80
     - 10.32

The noise does not move, because the frozen copy of the noise bench holds
the clock high, where the equaliser is off. The energy rises by 0.9 to
1.5 fJ for the added gate and its share of the clock_bar wire, which leaves
the ff_hot figure 0.14 fJ under the 150 fJ first-cut target; the drawn
clock_bar wire decides whether that target holds. At ss_cold the measured
preamplifier gain rises from 10.0 to 11.5, because the memory no longer
skews the two test comparisons, and the offset sigma falls with it. At the
six crossings the memory reads at most 0.029 mV (signoff sim of the records
configuration, build/signoff/memory_crossings_final of the comparator work
folder); the energy at ff with slow passives and 1.32 V reads 167.5 fJ,
against 165.9 fJ before, over the first-cut target before and after,
because the wcs cap corner enlarges the integrating MIMs.

3.12 Fewer devices in the switch cells
--------------------------------------

The bottom-plate switch has 18 devices in place of 35, and the trim bank 20
in place of 40, because every device is evaluated at every time point of a
whole-converter run (section 1.7). The four switches of the bottom-plate
cell are unchanged. Each interlock gate now takes its supply from the gate
that must let go first. vmc_on charges from refp_b through PMOS gated by
TOREFP, TOREFN and refn, so it rises only after the VREFP gate has risen
and the VREFN gate has fallen. refp_b discharges through an NMOS gated by
vmc_off, which follows vmc_on through an inverter, so VREFP closes only once
both VMC gates are off, and refn charges from vmc_off, so VREFN closes only
once both VMC gates are off. In power-down only four paths see the full
supply, and every other off device has both ends at one level. A long
channel was used only on PMOS: on this kit a minimum-width NMOS at ff,
1.32 V, 70 C leaks 0.29 nA at 0.13 um and 3.3 nA at 0.5 um (model).

The trim bank drives each ground switch and transmission-gate PMOS from
TRIM directly, with one inverter a bit for the complement. A closed Ct
reaches VSSA through that inverter's NMOS, and an open Ct's ground switch
has VDDA at its far end and 0 V on its gate, so it draws nothing from VL.
Its capacitance on VL (1 MHz AC, model) is unchanged at tt and ss_cold and
0.01 fF lower at ff_hot with every bit open.

The table below gives the bottom-plate switch bench before and after
(schematic, signoff sim, base_bp_switch_* and new_bp_switch_* of the switch
work folder).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - refn_return_fc, fC, before and after
     - 0.0059, 0.0031
     - 0.00070, 0.00058
     - 0.0089, 0.0044
   * - refp_return_fc, fC, before and after
     - 0.0016, 0.00018
     - 0.00033, 0.0054
     - 0.0022, 0.0018
   * - settle_ns, before and after
     - 27.1, 27.0
     - 83.2, 84.4
     - 21.0, 20.9
   * - bit_leak_na, before and after
     - 0.072, 0.046
     - 0.034, 0.020
     - 1.47, 1.14
   * - bit_drive_fj, before and after
     - 27.6, 21.7
     - 21.3, 16.5
     - 42.3, 32.8

The refn figure after the change is set by the unchanged dummy switch.
The return-charge figures count displacement currents that coincide with
the switching as well as true overlap, so they react to small timing
changes: a variant with a 0.5 um PMOS on vmc_off read 0.0186 fC and was not
kept. The vmc_settle residue at ss_cold is 0.0172 LSB before and 0.0173 LSB
after (schematic switches on the extracted array). The bottom-plate switch
bench took 11 to 14 CPU s against 15 to 18 s, and vmc_settle at
ss_cold 74 against 133 CPU s, on a shared machine. Each UP and DN line now
drives about three minimum gates a cell in place of one inverter; the kit
buffer that drives it was not simulated with that load on its own.

4. Crossings
============

make crossings runs each block's shortest bench once, outside CI, at the
crossings that the specification's ranges allow: slow and cold (ss_cold:
ss, 1.08 V, 0 C, slow passives), fast and hot at low supply (ff_hot_low:
ff, 1.08 V, 70 C, fast passives), and passives against transistors (ss at
0 C with the fast passives, ff at 70 C with the slow ones, each at 1.08 and
1.32 V). The corners live in records/bogbean_sar_records.toml, which CI
does not run. The table below gives the figures of signoff sim runs of that
configuration (build/records/crossings), on the schematic cells with the
array extracted, all made with the first sampling switch, before the
T-switch of section 3.5. The columns are ss_cold, ff_hot_low, ss with fast passives
at 1.08 and 1.32 V, and ff with slow passives at 1.08 and 1.32 V.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Figure
     - ss_cold
     - ff_hot_low
     - ss fast 1.08
     - ss fast 1.32
     - ff slow 1.08
     - ff slow 1.32
   * - bootstrap: tracking error, LSB
     - 0.018
     - 0.013
     - 0.021
     - 0.012
     - 0.010
     - 0.008
   * - bootstrap: Ron, Ohm
     - 523
     - 437
     - 550
     - 302
     - 421
     - 290
   * - bootstrap: largest device voltage, V
     - 1.18
     - 1.13
     - 1.17
     - **1.40**
     - 1.14
     - **1.38**
   * - bootstrap: hold feedthrough, LSB
     - 0.001
     - 0.37
     - 0.001
     - 0.001
     - 0.30
     - 0.31
   * - comparator: decision on 1 mV, ns
     - 10.3
     - 4.4
     - 9.1
     - 7.5
     - 4.9
     - 4.7
   * - comparator: energy a comparison, fJ
     - 69
     - 85
     - 63
     - 100
     - 94
     - **166**
   * - comp_noise: input noise, mV rms (.noise estimate)
     - 0.19
     - 0.28
     - 0.20
     - 0.19
     - 0.25
     - 0.23
   * - bp_switch: charge into VREFN on the return, fC (row limit 0.03)
     - 0.0008
     - 0.017
     - 0.0016
     - 0.0064
     - 0.014
     - 0.0086
   * - bp_switch: 8 Cu settled to 0.1 LSB, ns (target 100)
     - 83
     - 20
     - 68
     - 30
     - 24
     - 25
   * - lsb_reset: VL from VMC after sampling, LSB (row limit 0.05)
     - 7e-6
     - 5e-5
     - 7e-6
     - 6e-7
     - 5e-5
     - 2e-5
   * - lsb_reset: VL time constant, ns
     - 43
     - 4.3
     - 35
     - 2.8
     - 5.0
     - 1.7
   * - trim: kept trim code
     - 8
     - 7
     - 7
     - 7
     - 8
     - 8
   * - trim: bridge residual at the kept code, LSB (row limit 0.25)
     - 0.002
     - 0.101
     - 0.100
     - 0.102
     - 0.002
     - 0.002
   * - wake: power-down current, nA (row limit 100)
     - 0.68
     - 33.0
     - 0.68
     - 0.98
     - 33.0
     - 37.7
   * - wake: release to first SAMPLE rise, us (row limit 2)
     - 0.794
     - 0.794
     - 0.794
     - 0.794
     - 0.794
     - 0.794
   * - wake: first code against the settled code, LSB (row limit 1)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

Every block works at every crossing: the comparator decides correctly in
all eight comparisons, the switches settle, the reset returns VL, the trim
holds the bridge within 0.11 LSB and the converter wakes and converts. Three
figures miss a first-cut target of the architecture, none of them a row.
The bootstrap switch puts 1.40 V on a device at ss with fast passives and
1.32 V, and 1.38 V at ff with slow passives and 1.32 V, above the 1.32 V of
sg13_lv (design review R14, pending as bootstrap_device_voltage). The
comparator spends 166 fJ a comparison at ff with slow passives and 1.32 V
against a 150 fJ target; the power row is held at tt, where it spends far
less. The hold feedthrough at ff exceeds the 0.1 LSB target, which the
architecture sets at ss, as it did at ff_hot before.

The trim bench (the array with lsb_reset, trim_switch, the sampling
switches and the comparator) and the wake bench of the whole converter ran
at the same crossings after the trim bench became one run a code (section
1.6), in build/records/crossings (make crossings with those two benches,
20.3 minutes of wall time). The kept trim code follows the MIM corner, not
the transistors: with the fast passives it is 7 and the residual about
0.10 LSB, with the slow ones 8 and about 0.002 LSB, because Ca and the
units move together while the wiring capacitance on VL does not. The
power-down current follows the transistors: at most 37.7 nA with ff at
70 C and 1.32 V, and under 1 nA at ss and 0 C. The converter wakes in
0.794 us and its first code equals the settled code at every crossing.

With the T-switch of section 3.5 the benches that hold the sampling switch
were run again at the same crossings (build/records/crossings_tswitch):
bootstrap, bp_switch, lsb_reset, trim and wake. The comparator benches hold
no sampling switch. The table below gives their figures.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Figure
     - ss_cold
     - ff_hot_low
     - ss fast 1.08
     - ss fast 1.32
     - ff slow 1.08
     - ff slow 1.32
   * - T-switch: tracking error, LSB
     - 0.016
     - 0.047
     - 0.022
     - 0.053
     - 0.032
     - 0.021
   * - T-switch: Ron, Ohm
     - 516
     - 440
     - 558
     - 303
     - 417
     - 286
   * - T-switch: largest device voltage, V
     - 1.15
     - 1.13
     - 1.15
     - **1.39**
     - 1.13
     - **1.37**
   * - T-switch: hold feedthrough, LSB
     - 0.001
     - 0.19
     - 0.001
     - 0.001
     - 0.15
     - 0.16
   * - bp_switch: charge into VREFN on the return, fC (row limit 0.03)
     - 0.0007
     - 0.016
     - 0.0022
     - 0.0064
     - 0.013
     - 0.0081
   * - bp_switch: 8 Cu settled to 0.1 LSB, ns (target 100)
     - 83
     - 20
     - 69
     - 30
     - 24
     - 25
   * - lsb_reset: VL from VMC after sampling, LSB (row limit 0.05)
     - 7e-6
     - 5e-5
     - 7e-6
     - 6e-7
     - 5e-5
     - 2e-5
   * - lsb_reset: VL time constant, ns
     - 43
     - 4.7
     - 35
     - 2.5
     - 5.3
     - 1.8
   * - trim: kept code and bridge residual, LSB (row limit 0.25)
     - 8, 0.002
     - 7, 0.101
     - 7, 0.100
     - 7, 0.102
     - 8, 0.002
     - 8, 0.002
   * - wake: power-down current, nA (row limit 100)
     - 0.70
     - 33.3
     - 0.70
     - 1.02
     - 33.3
     - 37.7
   * - wake: release to first SAMPLE rise, us (row limit 2)
     - 0.794
     - 0.794
     - 0.794
     - 0.794
     - 0.794
     - 0.794
   * - wake: first code against the settled code, LSB (row limit 1)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

The T-switch tracks within 0.053 LSB and its Ron stays under 560 Ohm at
every crossing; the switches, the reset and the trim keep the figures that
they had with the first switch, and the converter wakes and converts at
every crossing, with the power-down current at most 37.7 nA (pins near
VMC, as in the wake bench). At the two crossings at 1.32 V it still puts 1.39 and
1.37 V on a device, as the first switch did (1.40 and 1.38 V).

5. Mismatch records
===================

Two whole-converter records with fixed-seed MOS and MIM mismatch samples
are built as make mismatch, from records/bogbean_sar_records.toml: the
memory bench at ss_cold (design review R8), which converts full-scale and
mid-scale inputs with repeats and prints the largest code difference of an
input converted after another against the same input converted after
itself, and the twelve-conversion bench at ss_cold and ff_hot (R9), whose
codes are compared with the nominal run. Each ran on the cores beside the
clean-clone CI run of section 6, and a run that passed the 60-minute limit
of its bench under that load was lost. The records below say which samples
ran and which did not.

A sample's codes differ from the nominal codes by a shift common to all
twelve inputs, the comparator's offset in that sample, which is not trimmed.
The tables give, for each sample, that shift (the median difference) and
the largest difference of any code from the nominal code plus the shift.
R9 asks whether a sample moves a code by more than 1 LSB; the second
figure is that move with the offset taken out.

With the first sampling switch (build/records/twelve_mismatch_first_switch
and memory_first_switch) the nominal ss_cold codes were 36 123 209 296 382
468 555 641 727 814 900 987 (build/records/twelve_nominal). The table below
gives the four ss_cold samples that ran; the fifth was stopped in a
fallback rerun when the switch was changed, and the ff_hot samples were not
run on that switch.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - ss_cold sample
     - Shift, LSB
     - Largest move beyond the shift, LSB
     - Error after fit, LSB
   * - 1
     - -1.5
     - 0.5
     - 0.42
   * - 2
     - 5
     - 1
     - 0.47
   * - 3
     - 3.5
     - 0.5
     - 0.42
   * - 4
     - 5
     - 1
     - 0.58

The memory bench with the first switch, then one segment of eleven
conversions, read memory_lsb = 0 in samples 2, 3 and 4; samples 1 and 5
passed the 60-minute limit. The bench now runs three segments of three
conversions after a lead-in, side by side.

With the T-switch the nominal codes come from the clean-clone CI run
(twelve bench): at ss_cold 37 123 210 296 382 468 555 641 727 813 900 986,
at ff_hot 35 121 208 295 382 468 555 641 728 815 902 988. The table below
gives all five samples at each corner. The ss_cold samples come from a
run of all five on commit 77bb171 with only block benches beside it
(build/records/twelve_mismatch_ss, signoff sim on the records
configuration, twelve, ss_cold, five samples); samples 1 and 2 gave the same
codes as in the earlier run that stopped after them. The ff_hot samples
come from build/records/twelve_mismatch_ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Sample
     - Shift, LSB
     - Largest move beyond the shift, LSB
     - Error after fit, LSB
   * - ss_cold 1
     - 4
     - 1
     - 0.61
   * - ss_cold 2
     - 2
     - 1
     - 0.53
   * - ss_cold 3
     - -1
     - 1
     - 0.61
   * - ss_cold 4
     - 1.5
     - 0.5
     - 0.44
   * - ss_cold 5
     - 1
     - 0
     - 0.43
   * - ff_hot 1
     - 3.5
     - 1.5
     - 0.79
   * - ff_hot 2
     - 2
     - 1
     - 0.48
   * - ff_hot 3
     - 0.5
     - 0.5
     - 0.63
   * - ff_hot 4
     - 1
     - 1
     - 0.55
   * - ff_hot 5
     - 4
     - 1
     - 0.48

A move of 1 LSB beyond the shift is what rounding alone gives, since both
codes are rounded. The one larger move, 1.5 LSB in ff_hot sample 1, is at
the fifth input (-0.25 V), near mid-scale where the pins are far from the
rails and the hold leak is least; at the ends of the range that sample's
codes sit within 0.5 LSB of the shift. It is read as the capacitor and
comparator mismatch of that sample, not as hold leakage. The worst error
after the offset and gain fit, 0.79 LSB, is within the 2 LSB of the row
twelve_mismatch. No code at the ends of the range moved by more than
1 LSB in any of the ten samples with the T-switch.

The memory bench with the T-switch read memory_lsb = 0 in all five
ss_cold samples, in a run on commit 77bb171 with only block benches beside
it (build/records/memory_ss); one or no segment a sample was rerun after a
timestep stop. An earlier run beside the CI run had lost samples 1 and 2
to the 60-minute limit. The LSB-node reset leaves no memory of the
previous code in any sample.

6. Continuous integration
=========================

The run of .ci/run on a clean clone of 5a20377, the commit with the model,
the routed logic and the four planted faults, with an empty HOME, took
104 minutes of wall time on 8 cores. signoff/cdac_array.toml ended SIGNOFF PASS, with its planted layout fault caught by LVS, and signoff/bogbean_sar.toml ended SIGNOFF PASS, with its three planted faults caught (331 s): all 19 rows were met at every corner, over the ten trim samples and at 1.08 V for the DNL row (the spec check took 5873 s), and signoff/pending holds only bootstrap_device_voltage and simulation_cost, which are not rows of the configuration. The model bench
ran at each corner at its own supply and at 1.08 V, the twelve-conversion
bench made the model's block runs after its transistor segments, and the
benches without a row of their own no longer ran (design review, finding
M8). The sine record, sixteen segments of four conversions on four ngspice processes, ran for 79 minutes and set the wall time; the twelve-conversion bench at ss_cold reran one segment after a timestep stop (fallback_runs = 1), and no other bench needed a rerun. The architecture's aim of at most 30 minutes on 8 cores
(section 11) is not met, and the
row simulation_cost in signoff/pending stays open with this figure.

Two earlier clean-clone runs of this work were stopped. The first, of
0279fc4, ran for 68 minutes beside two more twelve-conversion runs of the
same work, which held four more ngspice processes; its twelve-conversion
bench at ss_cold passed its 60-minute time-out in the model's block runs,
after its transistor codes were in. The bench now has 120 minutes. The
second, of 3d03e57, was stopped after 3 minutes because signoff/pending
still held the model_agreement row, which that run's first try had met at
tt and ff_hot (1 and 0 LSB) and the model's stored parameters met at
ss_cold (1 LSB).

Earlier runs
------------

The run of .ci/run on a clean clone of the commit with the power-down
clamp, the wider VMC gates, the control buffers and the route loads, with
an empty HOME, took 86.7 minutes of wall time (5200 s) on 8 cores, against
72 minutes for the previous landing's CI run. The timing bench at tt and
ss_cold shared the cores for its first 10 minutes. signoff/cdac_array.toml
ended SIGNOFF PASS, with its planted layout fault caught by LVS.
signoff/bogbean_sar.toml ended SIGNOFF FAIL on two slips of joining the
branches, both mended after the run. The vmc_settle deck still gave the
sampling switch its old six ports and gave no value at any corner, and the
planted circuit fault's patch no longer applied to the dummy switch, whose
VMC gate had become a parameter. The deck now passes PD to the switches
and the patch was made again from the present cell. Both were then run
alone. The vmc_settle bench (signoff sim at the three corners,
build/work/vmc_settle_final) reads 0.00003, 0.017 and 0.0008 LSB at tt,
ss_cold and ff_hot. The patch applies to a copy of the tree, and the
bp_switch bench on that copy (signoff sim at the three corners) reads
0.129, 0.076 and 0.198 fC against the 0.03 fC of bp_return_charge, so the
fault is caught at every corner; signoff's own fault check, which first
reruns the whole specification, was not run again. Every
other row that failed is listed in signoff/pending (the model and flow
rows). The sine record ran as four ngspice processes at a time for 72
minutes and set the wall time; the whole run held seven to eleven ngspice
processes where it was sampled, so it was limited by the cores rather
than by the split. The twelve-conversion bench and the wake bench at
ss_cold each reran one run after a timestep stop (fallback_runs = 1); no
other bench needed a rerun.

The figures of that run moved against the previous clean-clone run as
follows: SNDR at tt 60.25 to 60.44 dB, analog power 0.500 to 0.504 uW,
twelve conversions 0.30/0.43/0.52 to 0.43/0.42/0.00 LSB
(tt/ss_cold/ff_hot), full scale 0.969/0.971/0.967 to 0.965/0.967/0.963 V
with the route loads, the bridge residual over ten samples at most 0.047
LSB (code 8 in all), and the power-down current at ff_hot 37.7 nA with the
pins near VMC to 39.2 nA at the worst of the four pin conditions (34.7 nA
near VMC).

Earlier runs
------------

The run of .ci/run on a clean clone with an empty HOME, with the T-switch
and the trim bench as one run a code, took 89.2 minutes of wall time and
503 CPU minutes on 8 cores. Other runs shared the cores for most of it: the
whole-converter mismatch records of the first switch at normal priority
for its first 40 minutes, and those of the T-switch at the lowest priority
after that. signoff/cdac_array.toml ended SIGNOFF PASS, with its planted
layout fault caught by LVS. signoff/bogbean_sar.toml ended SIGNOFF OPEN:
every row that failed is listed in signoff/pending (the model and flow
rows), and the planted circuit fault was caught. The figures of that run
are in the README and the datasheet. The sine record (sixteen segments of
four conversions) and the twelve-conversion bench at ff_hot each reran
one segment after a timestep stop (fallback_runs = 1); the trim bench
needed none.

The converter's figures moved with the T-switch against the previous
clean-clone run with the first switch: SNDR at tt 61.30 to 60.25 dB (the
residual of a sine fit to the 64 codes is 0.32 LSB rms, with no conversion
beyond 0.53 LSB), analog power 0.475 to 0.500 uW (VDDA 0.304 to 0.325 uW,
the VMC charge sourced a conversion 350 to 437 fC), twelve conversions
0.42/0.48/0.47 to 0.30/0.43/0.52 LSB (tt/ss_cold/ff_hot), and the bridge
residual over ten samples at most 0.071 LSB. The sine record was also
split from eight segments to sixteen between the two runs, so the SNDR
change is not set down to the switch alone.

7. Model
========

7.1 Block runs
--------------

The model (model/adc.py, model/instances.py) takes its parameters at each
corner from its own block runs (benches/model_blocks.py), made every time
the model bench or the twelve-conversion bench runs. benches/model_dac.py
reads every MIM of the extracted array from the netlist that signoff gives,
measures the corner's MIM area and edge capacitance with a 1 MHz AC run of
two cap_cmim sizes, and steps the 8 Cu bit, the 1 Cu bit and the LSB
segment with the sampling switches, the comparator in reset and every
switch cell attached (benches/dac_steps.sp) at trim codes 0, 8 and 15. The
two-node charge equations of the architecture, section 5, then give each
side's top-plate parasitic Cpt and VL parasitic, and the 8 Cu step computed
from them agrees with the transistors within 0.03 LSB differential. The VL
parasitic falls from about 38.4 fF at code 0 to 32 fF at code 15, because
an open Ct returns its bottom plate, with its wiring, to VL; the model
takes that as 4.3 % of each closed Ct leaving VL. benches/model_switch.py
fits the sampling switch's held value against the input at the sampling
instant (25 sine conversions and an 11-step ramp, kit buffers on SAMPLE):
only the offset (-4 to -8.8 mV on each side, cancelled differentially)
and a delay of 1.6 to 2.0 ns matter, and the fit leaves 0.009 to 0.016 LSB
rms. It measures the droop of held plates at seven levels over 4.2 us, the
comparator's threshold by bisection after a low and after a high decision,
its offset spread from the kit's Pelgrom coefficients on the drawn sizes
(sg13g2_lv_nmos_delvto_mm 3.9 mV um, pmos 2.2 mV um, with the current
factors; 10.1 mV sigma, 8.7 mV of it the input pair), and its noise with
the comp_noise deck's .noise estimate. The two modules take about a CPU
minute each at every corner.

7.2 Route loads missing from the DAC block run
----------------------------------------------

The first model codes of the twelve inputs at tt differed from the
transistors by up to 2 LSB at the ends, a gain error of 0.3 % (full scale
0.9687 V in the model, 0.9653 V on transistors; signoff sim twelve at tt,
build/work/twelve_tt). Stepping bit 8 from pins at 0.05 and 0.95 V gave the
same step as from VMC within 0.002 %, and clocking the comparator between
steps moved the differential step by 15 uV, so neither the top plate's
large-signal capacitance nor kickback was the cause. The DAC block run
instantiated the cells directly and missed the top level's route loads
(design review, finding R21): 4 fF on each top plate is 0.36 % of the
capacitance that a top-plate step sees. benches/dac_steps.sp and
benches/trim.sp now carry the same route loads, and
tests/test_route_loads.py fails if either differs from the top level. With
them the model's codes at tt differ from the same transistor codes by at
most 1 LSB (one code of twelve).

7.3 Comparator memory at ss_cold
--------------------------------

At ss_cold the comparator's threshold depends on its previous decision:
+0.65 mV after a low decision and -0.05 mV after a high one (model_switch
runs, with the step cap at 1 ns and at 0.2 ns alike); at tt and ff_hot both
lie within the 20 uV of the bisection. The model carries both thresholds.
The memory set the DNL at ss_cold: dnl_p99_lsb read 0.62 LSB there
against 0.45 and 0.38 LSB at tt and ff_hot at 1.08 V. It also moved the
code-based trim off the DAC reading's code at ss_cold in 96 of 100 model
instances. Its cause was the latch's stack nodes, which no device reset
(section 3.11). With the stack equaliser and the memory deck on floating
plates, the block run gives thresholds within 0.03 mV of each other at
every corner, dnl_p99_lsb reads 0.450, 0.387 and 0.384 LSB at tt, ss_cold
and ff_hot at 1.08 V on both supplies, and both trim procedures keep the
same code in 94, 100 and 99 of the first 100 instances (model, signoff sim
of the model bench, build/work/model_final). The instances where they
differ have their balance between codes 7 and 8, where the two codes'
bridge DNL differ by at most 0.011 LSB in magnitude.

7.4 Hold droop near VSSA
------------------------

A plate held near 0 V at ff_hot leaks upward at about 2.7 kV/s (1.3 mV in
0.5 us; 11 mV over 4.2 us if it stayed there), 0.7 mV at 0.1 V, and under
60 uV from 0.25 V up; the leak follows the plate's own voltage, not the
pin. The model takes a droop rate against the plate's present voltage, so
a plate leaks only until the DAC moves it. At ff_hot the droop gives 0.05 %
of the noise and distortion power of the sndr_p1_db instance at 1.32 V and
0.01 % at 1.08 V: the -1 dBFS sine reaches 0.054 V on a pin only at its
peaks, and the first DAC step lifts the lower plate by 0.25 V half a period
after the sample. This is the model's hold-leakage term and its SNDR at
ff_hot that design review finding R9 asks for.

7.5 Figures
-----------

The table below gives the model bench's figures at each corner (signoff
sim model at each corner, build/work/model2_CORNER; schematic switches and
comparator, extracted array). The shares are of the noise and distortion
power of the sndr_p1_db instance, each from a run with that source alone;
a share under about 1 % is within the spread of the quantisation pattern.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - sndr_p1_db (median, worst), dB
     - 59.19 (60.15, 58.34)
     - 58.35 (59.10, 57.69)
     - 58.87 (60.00, 58.04)
   * - dnl_p99_lsb at 1.08 V (median, worst), LSB
     - 0.450 (0.198, 0.482)
     - 0.616 (0.454, 0.713)
     - 0.384 (0.156, 0.448)
   * - Kept trim codes
     - 7 and 8
     - 7 and 8
     - 7 and 8
   * - Shares: quantisation, mismatch, comparator noise, kT/C, %
     - 63.7, 24.8, 9.9, 1.6
     - 64.4, 26.2, 8.2, 1.2
     - 60.9, 22.7, 13.4, 2.0
   * - Cpt of TOPP and TOPN, fF
     - 28.8, 37.0
     - 29.4, 37.5
     - 28.3, 36.5
   * - Comparator noise (.noise estimate), offset sigma, mV
     - 0.220, 10.08
     - 0.187, 10.09
     - 0.257, 10.33

TOPN carries about 8 fF more than TOPP; with the 4 fF route load it stands
2.5 fF above the 35 fF budget of design review finding R2 at ss_cold, where
the full scale still reads 0.967 V on transistors. The full scale in the
model follows the sum of both sides, so the budget binds on that sum.

7.6 Planted circuit fault
-------------------------

The planted fault tests/faults/circuit_boost_capacitor_small.patch draws the
boost capacitor at the compensation capacitor's 4.8 um side. On a copy of
the tree, the model bench at tt (signoff sim) read sndr_p1_db 58.87 dB at
1.2 V, barely moved, but at 1.08 V the tracking fit left 7.1 LSB rms, the
SNDR fell to 32.8 dB and dnl_p99_lsb to 1.0 LSB (missing codes), so the
fault is entered against the dnl row, which runs at 1.08 V at every corner.
The switch's gate boost falls with the supply, which is why the fault hides
at 1.2 V.

8. Routed logic
===============

flow/run_flow.sh takes rtl/sar_ctrl.sv through the stock OpenROAD flow of
the ihp-sg13g2 platform (CORNERS = slow fast, the SystemVerilog read by the
flow's slang front end) to 243 cells, 3687 um2, on a 128.6 um square die,
and times each Liberty corner alone with a 5 % derate (flow/timing.tcl). The
constraints give the logic 10 ns of each half period at its ports. The flow
bench (signoff sim flow, about 2 minutes on two cores) read a worst setup
slack of 8.58 ns (slow, 1.08 V, 125 C; fast 9.40 ns), a worst hold slack of
0.125 ns (fast, 1.32 V, -40 C; slow 0.295 ns), and no routing or antenna
violation and no unrouted net. The routed netlist then runs in the logic
bench on the kit's cell models without delays, with no failure and no
unknown output after reset. OpenROAD's report_power at typical, 1.2 V and
25 C, with CLK toggling twice a period, COMP 0.5 times and PD static, gives
13.8 uW at 2.4 MHz, 56 % of it in the registers and 19 % in the clock tree;
the stock synthesis gives each falling-edge register its own clock
inverter (38 in all). That is an estimate from propagated activity, not
from a recording of the bench's switching, and it lies outside the analog
power row, but it is 4.6 times the analog limit.

The flow bench now also runs the routed netlist in a short Icarus bench
(tests/logic/sar_ctrl_activity_tb.sv) at 2.4 MHz: a power-down, a wake,
four conversions, a power-down in the middle of a conversion, a wake, then
16 whole conversions, with COMP from an ideal DAC and comparator on
fixed-seed random codes. flow/vcd_window.py cuts the 16 conversions (80 us,
from the SAMPLE rise after the wake) and eight whole power-down periods out
of the VCD, because OpenROAD's read_vcd here averages over the whole file,
and flow/activity_power.tcl reads each window into report_power at
typical; each window annotates all 758 signal pins, and the bench fails if
a window annotates fewer. The conversion window gives 9.35 uW (registers
61.2 %, clock tree 27.9 %) against 13.8 uW from propagated activity, which
was 47 % high (design review, finding R29). Power-down with CLK running
gives 7.48 uW, so about 80 % of the logic's power is the clock reaching the
tree and the 38 registers, whatever the data does. The two halves of the
conversion window average to 9.3505 uW against 9.3516 uW for the whole.
The step adds about 0.65 CPU seconds to the flow bench (signoff sim of the
flow bench, build/signoff/flow_vcd of the logic work folder; routed).
