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
cores, so a machine with 2 cores needs a little over an hour.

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
so the junctions stay as they are.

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
0.2 um PMOS brought it to 3.0 nA. The noise bench takes the integration time
and the firing voltage from the comparator's transient bench at each
corner, through a table chosen by supply; the table must be renewed when
the comparator changes.

3.3 Bootstrapped switch
-----------------------

The first cut tracked with 0.26 to 0.34 LSB of error, because the device
that grounds the boost capacitor's bottom plate pulled it down before the
switch gate fell, drawing a signal-dependent charge from the input through
its 1 kOhm source. Weak charging and grounding devices with a strong gate
discharge cut the error to about 0.04 LSB. Power-down leakage was 7.4 nA a
switch at ff_hot until the PMOS that are off in hold were lengthened, and
is now 1.95 nA.

3.4 Junction areas
-------------------

The kit's MOS subcircuits compute source and drain areas when none are
given. An operating point of the whole converter shows, for example, 0.68
um2 on each side of the 2 um VMC switch of bit 8 and 1.02 um2 on the input
side of the 3 um sampling switch (two fingers, shared drain), so the
schematics carry their junctions.

3.5 Hold leakage at ff_hot
--------------------------

The sampling switch (3/0.13 um) leaks about 1 nA/um at 70 C. With the held
top plates at opposite rails the held difference drifts by up to 3.8 LSB
over a 4.2 us hold in the switch bench at ff_hot. In the converter the top
plates move to VMC within the first comparisons, where the cross-coupled
dummy cancels the leakage, and the twelve-conversion bench at ff_hot stays
within 0.72 LSB of the fit.
