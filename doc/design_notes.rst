.. ======================================================================
.. design_notes.rst  Design failures met, with cause and fix
.. ======================================================================

=====================
Navela Design Notes
=====================

1. Design Failures
==================

Each note gives a failure met while the first circuit was brought up, its cause and its fix.
Figures are from the schematic netlists at tt unless a corner is named.

1.1 Pass device without a model bin
-----------------------------------

A pass device of W = 1000 um in 50 fingers found no model ("could not find a valid modelname").
The kit bins the 5 V devices on fixed widths per finger, and ngspice rejected most large finger
counts. The pass is now 50 copies of a W = 40 um, nf = 2 device (mult = 50), 2 mm in all.

1.2 Systematic offset of the error amplifier
--------------------------------------------

The first amplifier settled FB 65 mV low at 10 mA. Its second-stage NMOS ran at six times the
current density of the mirror diode, and a 220 kohm gain resistor gave a first-stage gain of only
2.7, so the gate voltage difference appeared at the input. The second-stage device now runs at the
diode's current density at mid-load (W/L of 110 against three diode units of 5), and the first
stage works at 6 uA. The static error over line and load is now within 0.55% at tt.

1.3 Loop gain bench coupled through VREF
----------------------------------------

The first loop gain run showed a notch near 1 MHz, a gain peak near 3 MHz and phase margins of
-259 degrees. The voltage-injection and current-injection copies shared one VREF node behind a
1 kohm resistor, so the 1 A current injection of one copy drove the reference of the other. Each
copy now has its own source resistors, and the same circuit gives 65 degrees at its worst case.

1.4 Dropout sweep stalled in gmin stepping
------------------------------------------

A DC sweep of the input from 3.0 V down took several minutes a corner, because every point of the
whole core went through gmin stepping. The bench now lowers the input in a transient at
0.25 V/ms, so the output capacitor draws only 2.5% of the load current.

1.5 Supply ripple across C1
---------------------------

PSRR at 2.4 V and 10 mA was 41 dB at 1 kHz and 6 dB at 100 kHz. The Gm(s) cell held its virtual
ground one PMOS Vsg below VIN, so a VIN ripple stood across C1 and was injected into FB as
s C1 dVIN, which the loop then reproduced at VOUT (FB ripple of -21 dB at 100 kHz). The virtual ground now sits one NMOS VGS above GND, held by an
NMOS common-source boost amplifier. The common gate NMOS drains into a fold node whose PMOS has its
gate on GND, so it stays saturated at any VOUT and no mirror lies in the C1 current path. The FB
current from a VIN ripple is now 44.6 dB below that from an equal VOUT ripple at tt and 37.6 dB
below at ss_cold, where the boost amplifier's load has only 0.33 V across it. The cell draws 6.0 uA
at tt against 4.8 uA before.

1.6 Kit multiplier ignored in a trial deck
------------------------------------------

A trial deck of the bias cell written with mult = N alone simulated one device, and the beta
multiplier settled at 0.25 uA. The kit subcircuit does not pass mult to its device, and xschem
adds m = N beside it. Trial decks now simulate the netlisted cell.

1.7 Trapezoidal ringing in the start-up measure
-----------------------------------------------

The current through a 0 V sense source alternated between 1.36 and 1.72 uA on every step, so the
start-up measure of the bias cell fell at the end of the run. The bias, soft-start and
power-good benches integrate with gear.

1.8 Bias output mismatch
------------------------

Outputs mirrored straight from the weak-inversion core diode of the beta multiplier spread 6 to 8%
at one sigma. A separate strong-inversion output diode (W = 1, L = 8) brings them to 3%.

1.9 Power-good offset
---------------------

The first comparator had 3 mV of offset at one sigma, mostly from its PMOS load mirror. Stacked
load devices of L = 16 and a 200 um2 input pair give 1.2 mV.

1.10 Level shifter glitch with the logic rail absent
----------------------------------------------------

With VLOGIC at 0 V and VIN rising, both latch nodes of the shifter sat at 0 V until VIN passed a
PMOS threshold, then the latch resolved at random and one output rose to 1.0 V. A MIM capacitor
from each latch node to VIN now carries both nodes up with a fast VIN ramp, and pull-ups gated by
VLOGIC hold them on a slow ramp. The worst output is 4 mV.

1.11 Kit flops at coarse time steps
-----------------------------------

With a 20 ns clock edge and 0.2 us steps the transistor flops captured on the falling edge or lost
their state. The kit cells carry no junction areas, so their inner nodes hold little charge. The
sequencer netlist has a clock buffer ahead of the flops, and every bench with the sequencer sets
cshunt = 2f, chgtol = 1e-16 and reltol = 1e-4. The sequence then matches a run with 1 ns steps.

1.12 Second loop around the Gm(s) boost amplifier
-------------------------------------------------

The FB sink and the boost amplifier's load shared one bias node. With VOUT low the sink ran in
triode, and its gate-to-drain capacitance carried FB onto that node, which closed a second loop
with -115 degrees of margin at VOUT = 0. A 200 kohm and 0.5 pF filter on the amplifier's bias
gives 58.7 degrees there and 50.2 degrees at 1.8 V.

1.13 Systematic DC current of the Gm(s) cell
--------------------------------------------

Mirrors built from stacks of different depth with the same W/L left 20 nA of systematic current in
FB. Every unit of the reference, source and sink is now the same stack, which leaves 2.5 nA, and
the longer units cut the mismatch from 24 to 10.8 nA at one sigma.

1.14 Logic cells missing from the sign-off netlist
--------------------------------------------------

With the sequencer listed as a cell with its own netlist, signoff supplied no kit logic cells for
it, and the whole-circuit runs stopped on an unknown subcircuit. The benches include the
sequencer netlist themselves, so the logic cells it uses are found and supplied.

1.15 Gate tracking of the error amplifier
-----------------------------------------

With the Gm(s) cell's supply pin held quiet, PSRR at 2.4 V, 10 mA and tt was still 43.7 dB at
1 kHz, where the loop gain is 44 dB. With VOUT held, GATE followed a VIN ripple by only
k = 0.85. The second-stage current tracks the amplifier's tail, which follows the bias cell's
output (4%/V), and every percent of it moves GATE by 1.26 V times that fraction across the 47
kohm load. The output resistance of the second stage device took another 0.045. Raising the gain
resistor R_X from 270 to 810 kohm gave 52.7 dB but cost 22 degrees of phase margin at 1 to 10 mA
without ESR, because the amplifier pole then fell far below the Gm(s) zero. The second stage and
mirror now use L = 2 and R_X is 405 kohm. PSRR with a quiet Gm(s) supply rose to 48.2 dB, and the
worst phase margin at tt fell from 68.6 to 58.5 degrees. The bias cell's line sensitivity is still
4%/V. Output mirrors of twice the length did not lower it, and its cause is not yet found.

1.16 Negative output before the wake
------------------------------------

The wake run started with VOUT at -1.32 V and reported a peak inrush of 44 mA at tt and 67 mA at
ff_hot. Its 1 mA load was a current source, which the operating point forced through the
disabled regulator by pulling the output below ground. The wake and cycle benches now take the
1 mA as a 1.8 kohm resistor and add the step as a separate source that is zero until the output
is up. VOUT then rests at 0 V before the enable, and a 300 us run at tt shows a peak input current
of 36 mA, for about 3 us when the amplifier releases GATE, and 17 to 20 mA along the ramp. The
load-step bench met the same fault at ss_cold, where the operating point put VOUT at -5.1 V and
the run reported 407 mV of undershoot. It now takes the 50 uA as a 36 kohm resistor and prints no
figure unless the output regulates before the step. The whole wake run with the Gm(s) start-up
of note 1.17 gives a peak input current of 33 mA at tt and 58 mA at ff_hot, against about 11 and
16 mA in the plan, because the ramp at ff_hot lasts only 156 us and GATE undershoots at the
release. No row of the specification bounds it, and it is left open.

1.17 Gm(s) cell resting at zero current
---------------------------------------

In a 300 us wake run at ff_hot the virtual ground of the Gm(s) cell followed VOUT up to 1.78 V, and
the NMOS bias node stayed below 50 mV. The NMOS reference current passes a PMOS cascode whose gate
bias is made by a sink on that same NMOS bias, so the pair can rest at zero current, and the
operating point of the AC benches had always found the other state. A start-up branch now
senses the NMOS bias with a 0.125 uA trickle and pulls the cascode gates down while it is dead.
The bias node then settles 15 us after the bias enable, and the virtual ground holds at 0.68 V
through the ramp.

1.18 Bias current following VIN
-------------------------------

The bias cell's outputs rose with VIN by 3.4 %/V at tt, 4.0 %/V at ss_cold and 2.9 %/V at ff_hot,
measured from 2.4 to 3.6 V. Runs that held one drain at a time with a kit cascode split the
3.4 %/V at tt into 1.27 %/V from the third-leg PMOS XMP5, 0.73 %/V from the core PMOS XMP3,
0.73 %/V from the output NMOS and 0.62 %/V from the DIBL of XMN2. With all four held the outputs
moved 0.05 %/V. Every device whose drain followed VIN is now cascoded, and so are the diode-side
devices, to keep the mirrors matched. The PMOS cascode gates take their bias from a 190 kohm
res_high_po in the diode leg. XMN2's cascode sits on the output sink's gate, and the output
cascodes share a 0.5 uA diode leg fed from the PMOS gates, so no cascode bias can rest while the
core runs. The core PMOS went from W = 3 to W = 6 to keep every device at least 0.15 V beyond
saturation at 2.4 V. The bias_line row reads 0.054, 0.066 and 0.049 %/V at tt, ss_cold and
ff_hot. PSRR at 2.4 V and 1 kHz rose from 48.2, 48.1 and 47.5 dB to 51.3, 51.9 and 49.9 dB, and at
100 kHz to 30.9, 28.6 and 33.2 dB. Start-up takes 2.8 us at ss_cold, and 3.6 us in the worst of
ten mismatch samples.

1.19 Wake inrush
----------------

The wake run drew a peak input current of 33 mA at tt and 58 mA at ff_hot into 2.2 uF and 1 mA.
A run of the core alone, with bias_en and ss_rel driven through 1 kohm, gave the same peaks and
showed their two parts. First, GATE held at VIN until release has to travel about 1.3 V before
the pass conducts, and the amplifier integrates a growing error against the rising VSS all that
time. The output then catches up by three times that error, 27 mV at tt, which took 14 mA above
the ramp current at tt and 26 mA at ff_hot. Second, the ramp itself was too fast at ff_hot, 37 mA
with no peak at all, while the slow corner could not be slowed further: the ramp current came from
the beta multiplier, whose PTAT rise and resistor spread, with the MIM spread, made the ramp time
spread by 2.9 to 1 between ss_cold and ff_hot.

Four changes were tried in turn on that core run. A fifth unit on the amplifier's soft-start
device, which holds the pass off until VSS leads FB by 8 mV, gave 27.5 and 50 mA. Holding the
first stage at a replica bias instead of at GND before release gave 28 and 50 mA and let the pass
conduct before release at ff_hot. A ramp that passes a PMOS whose gate is GATE, so that VSS moves
only once the pass conducts, brought the ff_hot peak to 21.7 mA with a six-unit ramp stack, but
ss_cold then needed 830 us from release to 98% of the output.

The soft-start cell now takes its current from VREF across a 1 Mohm res_high_po, through an NMOS
pair and a PMOS output device with a 0.54 pF Miller capacitor, and divides it by 40. The ramp time
then follows R C alone, and the spread between ss_cold and ff_hot fell to 1.5 to 1 in the soft-start
bench. The ramp still passes the GATE-driven PMOS, with a tenth of the current led past it so
that an amplifier offset in the off direction cannot hold the ramp. The whole wake then peaked at
14.9 mA at tt, 13.7 mA at ss_cold and 19.9 mA at ff_hot (row wake_inrush, at most 25 mA). At the
range crossings the fastest ramp, with low resistors and capacitors at -20 C, peaked at 23.9 mA,
so the reference resistor went from 1 to 1.125 Mohm. With that, the longer BIAS of note 1.22 and
the drawn core, the whole wake peaks at 13.3, 12.4 and 17.8 mA at tt, ss_cold and ff_hot, and
power-good comes 683, 753 and 583 us after enable. The soft-start cell draws 1.5 uA more, and the
ground current at tt is 55.8 uA.

1.20 Dropout run without a 1% point
-----------------------------------

At ff, 2.4 V and -20 C the dropout run printed no figure. Its input ramp stopped at 1.85 V, and
the pass device at that corner loses 1% of the output only near 1.84 V (dropout 74 mV). The ramp
now runs down to 1.7 V at the same 0.25 V/ms. A run that still finds no 1% point prints a plain
line saying so and gives no figure, and signoff reports the row as not measured.

1.21 Sequencer miscount under the trapezoidal rule
--------------------------------------------------

At ff, 2.4 V, a 1.62 V logic rail and -20 C the wake run raised PG 30 clock cycles after pg_cmp
instead of 10, and the sequencer bench showed the BIAS state lasting 10 cycles instead of 5 and a
single low pg_cmp sample dropping PG. Sampled waveforms showed the count_2 flop falling from 1.62 V
to 0.1 V in one 0.63 ns step while its buffered clock was still at 0 V and its reset high. No clock
or reset moved it, so the solver had flipped the latch. The kit cells carry no junction areas,
and under the trapezoidal rule their nearly bare inner nodes ring. The fault stayed with a 10 ns
maximum step and without signoff's compatibility mode, and it went away with gear integration, a
reltol of 1e-5, a truncation tolerance of 1 or a 10 fF node shunt. Every deck with the transistor
sequencer now integrates with gear, which costs about 10% in run time. The sequencer bench prints
the count of rising clock edges from pg_cmp to PG, and rows hold it at ten at the three corners
and at 2.4 V, 1.62 V and -20 C. The runs at ff, 2.4 V and 1.62 V gave ten at both -20 and 85 C.

1.22 Release before the Gm(s) cell settles
------------------------------------------

With the extracted Gm(s) cell the wake at ss_cold drew 142 mA. A run of the core alone showed FB
rising to 70 mV with VOUT still at 0 V while the Gm(s) cell started, and falling from 36 to
0.3 mV in the microsecond after release, so VSS, which had tracked FB, stood 8 mV above it and
the amplifier drove the pass hard on. Runs with no release showed FB moving by 74 to 117 mV
after bias_en and settling within 2 mV only 45 to 78 us later, on the schematic and the extracted
cell alike, while the sequencer released the ramp 50 us after bias_en. The sequencer now holds
BIAS for 10 cycles, with a four-bit counter. The wake at ss_cold then peaks at 12.5 mA, and its
wake time fell from 773 to 753 us, because the ramp no longer waits for FB to come down to VSS.

1.23 Warm re-enable waiting below the reference
-----------------------------------------------

The cycle run's re-enable, 50 us after power-down with the output still near 1.77 V, brought
power-good back only after the run had ended. A run of the core alone from 1.75 V showed the
cause. The output falls by 45 mV during the 120 us of synchronisation and BIAS, and VSS then
tracks FB at 571 mV, 29 mV below VREFH. There both reference devices conduct, and the amplifier
balances with FB about 13 mV below VSS, so at release it holds the pass off. The ramp then moves
only by its leak, because the pass is off, and the output kept falling to 1.64 V for 120 us
before the amplifier took over. A leak of a fifth or a third of I_ss shortened that wait to 85
and 47 us but raised the cold wake's peak at ff_hot from 18.7 to 21.2 and 23.7 mA, so the leak
stays at a tenth. The re-enable is a wake like any other, with power-good low until the output
is back, so the cycle run now allows 500 us for it and lasts 1510 us.

1.24 Drawn Gm(s) cell too slow to simulate
------------------------------------------

The first drawn Gm(s) cell kept the schematic's mirrors of six series levels of W = 1.5, L = 8
devices, 480 devices in 481 x 222 um. Magic extracts every finger, so the extracted cell held 523
MOS, its bench ran 17 times slower than the schematic (118 s against 6.9 s), and a wake run with
it took 20 minutes instead of 13. Its boost loop kept only 47.6 degrees at tt. Each mirror unit is
now two series levels of L = 20, W = 2.5 for the PMOS and W = 5 for the NMOS, at 0.25 uA each.
The reference, source and sinks keep their unit counts: 4 diode, 1 reference and 10 source units,
and 1 reference, 8 sink and 2 FB sink units. The bias sink carries 0.16 uA (W = 3.2), so that the
shorter cascode bias diode still leaves the PMOS units 0.59 V at ss_cold. The layout gives each
unit its own two-finger device, interleaved around the reference in three PMOS and three NMOS
rows with a dummy at each row end. C1 is four units in a square inside a ring of narrow dummy
plates on GND. The extracted cell holds 90 MOS in 349 x 75 um, and its bench runs in 6.2 s
against 2.4 s for the schematic.

Two wiring effects moved figures. The reference drain and the NMOS bias each set the sinks ten
times over, so a few fF between either of them and a net that follows VIN became FB current
from a VIN ripple, only 33.5 dB below that from VOUT at 1 kHz. The reference cascode now sits
under the middle of the PMOS array and a GND lane keeps the NMOS gate lanes apart from the
drains that follow VIN, which gives 65.9 dB. Magic also counts metal 4 over a MIM bottom plate
as wiring capacitance beside the device, 355 fF on C1, which lowered the zero by 4%. The top
plates are now reached through strips over a fifth of their width, which leaves 100 fF. The
boost amplifier's load went from W = 3 to W = 3.6, so the cell draws 6.3 uA at tt. The boost
loop then keeps 50.0, 52.9 and 57.7 degrees at tt, ss_cold and ff_hot on the extracted cell, and
the lag at 7 MHz reads 32.7 degrees at ff_hot. The DC current into FB spreads by 21 nA at one
sigma on the extracted cell, against 16 nA on the schematic, and stays within 80 nA in every
sample run.

1.25 Gm(s) cell start-up after the redraw
-----------------------------------------

The Gm(s) start-up figure took the first moment the supply current rose through 90% of its
settled value, and a spike 2 us after the enable crossed it long before the cell settled. Taken
as the last moment outside 10% of the settled value, it read 41.7 us at tt, 49.6 us at ss_cold and
33.3 us at ff_hot on the extracted cell, against the 40 us of row gmz_start. The NMOS bias node,
about 6 pF of mirror gates, was charged by the reference unit's 0.25 uA alone and took 25 us to
reach its level at ss_cold. The boost amplifier's load bias follows that node through its 1 pF
filter, so the amplifier took over only then, and the virtual ground charged C1 by the 0.5 uA
left between the fold source and the sinks. A PMOS of W = 1 and L = 4 on the bias gate now feeds
about 1.3 uA into the bias node through a switch on the start-up sense node, and a second switch
on that node pulls the load bias to GND. With the load fully on, the amplifier turns the common
gate device on at once, and the fold source charges C1 while the mirrors wake instead of flowing
into FB. Both switches turn off once the sense device takes the trickle, and they leak 13 pA or
less at every corner. A separate kick into the virtual ground, tried on the schematic, still
waited for the load bias and gave 20 to 26 us. In the sign-off run of commit 3ab34ac, which
integrates with gear, the extracted cell settles in 10.3, 11.3 and 12.5 us at tt, ss_cold and
ff_hot, and in 9.3 to 13.5 us at the five crossings of section 3. Runs under the trapezoidal rule
had read 14.3, 11.6 and 15.3 us, and at most 16.1 us over ten mismatch samples at each corner.
It draws up to 55 uA for about a microsecond while the load is held on. The AC figures and the boost loop's margin are unchanged, because gain and cascode_gate
keep their wiring. The start run now integrates with gear: under the trapezoidal rule the supply
current rang by 10% from step to step at ff_hot on the schematic, which read 77.8 us.

1.26 Gm(s) lag at 2.4 V and 85 C
--------------------------------

At 2.4 V and 85 C the extracted Gm(s) cell lags an ideal capacitor by 41.3 degrees at 7 MHz at
ss and 37.9 at tt, against the 35 degrees of row gmz_phase_hot. The schematic cell reads 36.0 at
ss there, so wiring adds about 5 degrees, spread over the virtual ground, gain, cascode gate and
fold nodes with no one node above 2 degrees. Four changes were run on the gmz bench at ss, 2.4 V
and 85 C, and at the other corners where they helped. The table lists them with the lag at that
point.

=====================================================  ===========  ==============================
Change                                                 Lag (deg)    Cost
=====================================================  ===========  ==============================
fold device or source cascode W 5 to W 2               36.3, 35.2   none, no gain (schematic)
boost amplifier load W 3.6 to 5.4 and 7.2              35.7, 36.1   1 to 1.5 uA, no gain (schematic)
cell bias 1.5 uA instead of 1 uA                       32.8         38.3 degrees at ss, 2.4 V, -20 C (extracted)
sinks 8 to 12 units and sources 10 to 14 units         33.9         start-up 41 to 60 us, peaking 1.2 to 3.2 dB
=====================================================  ===========  ==============================

The lag follows the common gate device's current, which only a larger cascode branch raises. A
larger cell bias runs the L = 20 stacks out of headroom at 2.4 V and -20 C. Wider sink and source
units (W 7.5 and W 3.5) leave a ratio error that put 145 to 278 nA into FB. The last change was
estimated on the extracted netlist with copies of its units, and it would need a new start-up
kick and a redrawn array for a 1.1 degree margin. None is taken, so row gmz_phase_hot stays in
signoff/pending. The loop keeps 61.8 degrees or more of phase margin at the hot crossings, so the
row's budget of one 10 MHz pole is broken without the regulator losing its margin.

The power-good margin of note 1.32 was met in the amplifier, so the Gm(s) cell did not change.
Its lag at 7 MHz, 2.4 V and 85 C reads 41.3 degrees at ss, 37.9 at tt and 35.4 at ff on the
extracted cell after notes 1.31 to 1.34 (`signoff sim signoff/navela.toml gmz`), as before,
because that copy of the cell drives a held FB and sees neither the divider nor the FB filter.

1.27 Model too slow in Icarus
-----------------------------

The first real-number model solved its seven nodes by Gaussian elimination on a real matrix in
an automatic task. Icarus took 0.5 ms a step, so the load-step bench, a wake at 20 ns steps and
the step at 0.5 ns, ran for 92 s. The lag state, the output capacitor, FB and the Miller zero node
are now eliminated by hand, which leaves three equations in out1, GATE and VOUT solved by
Cramer's rule, and the tasks are static. The same bench gives the same undershoot to 0.1 uV in
11 s, and with a 2 ns step at the load edge in 5 s.

1.28 Amplifier fit without a unique answer
------------------------------------------

The first parameter extraction matched three targets of the measured amplifier in turn (its
unity-gain frequency, its -3 dB corner and its phase at unity gain) by bisection on gm1, C1 and
Cg. On a known two-stage response it returned C1 and Cg 27% and 12% off after four rounds, and
drifted to C1 = 0 after ten, because C1 and Cg trade against each other at the three points.
The fit then became a Levenberg-Marquardt least-squares match of log gain and phase from 100 Hz
to twice the unity-gain frequency. It returned the known response's values exactly, and on the tt
amplifier stayed within 1.5 dB and 4 degrees of the measured transfer up to 10 MHz, but C1 and Cg
still traded against each other over the corners. Note 1.35 replaces the fit by measurements.

1.29 Constant input in the routed sequencer
-------------------------------------------

The Yosys netlist ties the first EN synchroniser flop's D input to a constant 1'b1. The stock flow
read it as a supply net and detailed routing stopped with DRT-0305. A hook after the netlist is
read (flow/tie_constants.tcl) now drives it from a conb_1 tie cell.

1.30 PSRR at 100 kHz and the Miller capacitor
---------------------------------------------

PSRR at 2.4 V and 10 mA read 27.6 dB at 100 kHz at ss_cold on the extracted core, against the
30 dB of the stretch row. Runs of the ss_cold deck with one block's VIN pin moved to a quiet copy
of the supply found where the ripple enters. With the amplifier's supply quiet, PSRR fell to 35.1
dB at 1 kHz and 26.3 dB at 100 kHz, because its load resistor is what lets GATE follow VIN. A
quiet bias cell and soft-start gave 26.2 dB and a quiet power-good comparator no change. A quiet
Gm(s) cell gave 28.5 dB, so its supply costs about 1 dB. GATE moved by 1.35 times the VIN
ripple at 100 kHz, most of it the loop's own correction, so the output ripple is set by the
loop gain left at 100 kHz. Three changes were run on that deck.

==================================================  =============  ===========================
Change                                              PSRR 100 kHz   Result
==================================================  =============  ===========================
MIM of 0.45, 1 and 3 pF from GATE to VIN            27.6 to 27.4   no gain, GATE is driven
Gm(s) cell on a quiet supply (diagnosis only)       28.5           1 dB, not a circuit change
Miller capacitor 14, 12 and 10 um square            30.0 to 35.1   phase margin up as well
==================================================  =============  ===========================

A smaller Miller capacitor raises the amplifier's gain-bandwidth, so the crossover at 10 mA
moves from about 190 kHz up past the Gm(s) zero, where the zero adds more phase. The worst phase
margin of the stb bench at ss_cold (10 mA, 4.7 uF, no ESR) went from 51.6 to 56.0 and 60.8
degrees for 14 and 12 um. The capacitor is now 12 x 12 um, 0.30 pF. In the sign-off run the worst
phase margin is 61.3 degrees at ss_cold (51.6 before), PSRR at 100 kHz is 32.7, 35.0 and 34.9 dB at
ss_cold, tt and ff_hot, the undershoot at ff_hot fell from 15.3 to 13.5 mV, and the amplifier's
A0 beta p1 stays at 4.9 MHz or less against its 8 MHz row. nv_ea shrank to 93.7 x 53.3 um and
still passes DRC and LVS.

1.31 Loop plateau at high line
------------------------------

At ss, 3.6 V and -20 C the stb grid read 39.1 degrees at 10 mA with 1 ohm ESR, for 1 uF and for
4.7 uF, with the crossing near 10 MHz. Above the ESR zero the amplifier's gain falls at the rate
at which the Gm(s) feedback rises, so the loop gain lay on a plateau near 0 dB from 1 to 10 MHz.
An open-loop run of the extracted core at 10 mA, 1 uF and 1 ohm, with the output sensed through
a 1 MH inductor, split the loop into the amplifier (FB to GATE), the pass device with the output
network (GATE to VOUT) and the feedback (VOUT to FB). Between 2.4 and 3.6 V at ss and -20 C the
amplifier was unchanged within 0.3 dB. The pass device's gain rose by 1.1 dB, since its
transconductance at 10 mA grows with its drain voltage, and the feedback rose by 0.5 dB with 8
degrees less lag at 10 MHz, because the Gm(s) cell is faster with more supply. Together they
lifted the plateau from +1.6 to +2.9 dB at 1 MHz and moved the crossing from 4.8 to 11.1 MHz.
There the feedback lags an ideal zero by 77 degrees, most of it the Gm(s) cell's boost loop near
15 MHz, and the amplifier lags a single pole by 49 degrees.

Changes were run on that open-loop deck at ss, 3.6 V and -20 C, first on the drawn amplifier and
then on the amplifier of note 1.32 as a schematic with its mirror at W 7 (before note 1.36), both
with the extracted Gm(s) cell. The table
gives the phase margin, the plateau's largest gain from 1 to 10 MHz and the largest gain above
100 kHz where the phase margin would be under 45 degrees, that is how far the plateau may still
rise before a crossing on it loses its margin. The last column is the worst case without ESR,
10 mA into 4.7 uF at ss_cold and 2.4 V, which the same change costs.

=====================  ==========================  ========  =========  ==========  ========
Amplifier              Change                      Margin    Plateau    Gain under  No-ESR
                                                                        45 deg      margin
=====================  ==========================  ========  =========  ==========  ========
drawn                  none                        35.1 deg  +2.9 dB    0.0 dB      61.2 deg
drawn                  Miller capacitor 16 um      144.6     -0.6       -1.7        51.8
drawn                  Miller capacitor 17 um      136.7     -1.1       -1.7        49.7
drawn                  nulling resistor 10 kohm    60.1      +2.9       -0.9        61.2
drawn                  nulling resistor 4.4 kohm   69.6      +2.9       -0.6        61.2
note 1.32, 4.4 kohm    none                        75.8      +4.3       -1.8        62.7
note 1.32, 4.4 kohm    second stage L 1, same W/L  29.3      +5.5       +0.5        not run
note 1.32, 4.4 kohm    FB capacitor 1.15 pF        92.3      +3.8       -5.9        61.1
note 1.32, 20 kohm     FB capacitor 2.3 pF         96.0      +2.7       -9.0        59.6
note 1.32, 4.4 kohm    FB capacitor 3.2 pF         93.3      +1.7       -10.6       58.3
=====================  ==========================  ========  =========  ==========  ========

A larger Miller capacitor lowers the plateau but moves the no-ESR crossing below the Gm(s) zero,
and still leaves a hump near 12 MHz where the Gm(s) cell's boost loop peaks. A smaller nulling
resistor or a faster second stage only moves the crossing along the plateau, towards the Gm(s)
cell's lag. A capacitor from FB to GND puts a pole at
1/(2 pi R_th C) with the divider's Thevenin resistance of 34 to 38 kohm, which ends the plateau
near 2 MHz, so the loop crosses at 3 to 6 MHz while the feedback still leads. The divider now
holds 2.3 pF (34 x 34 um MIM, top plate on FB). This sets aside the plan's budget of an FB pole
at 30 MHz or more. That budget was meant to keep a crossing near 9 MHz clear of extra lag, and
with the plateau ended at 2 MHz no crossing lies there. The Miller capacitor and nulling resistor
are unchanged. The stb bench prints the plateau's largest gain from 1 to 10 MHz (plateau_db) and
the gain under 45 degrees (gain_under_45_db) beside pm_deg, and row phase_margin_high_line holds
the grid at 3.6 V and -20 C at every corner.

1.32 Power-good margin at three sigma
-------------------------------------

The accuracy run's samples at ss_cold put the settled output at 1 mA within three sigma of the
98% power-good trip. Thirty mismatch samples of the extracted core at ss_cold, 3.0 V and 1 mA,
with sense sources on the Gm(s) cell's FB pin and the divider's top, split each sample's output
error into its sources. The table gives each source's mean and sigma at VOUT.

==========================================  ===========  ===========
Source                                      Mean         Sigma
==========================================  ===========  ===========
amplifier offset, times 1 + R_top/R_C       -11.4 mV     9.5 mV
divider ratio                               +0.3 mV      2.5 mV
Gm(s) DC current through R_top              +0.9 mV      2.2 mV
VREFH (half-reference divider)              -0.8 mV      0.7 mV
rising trip of pg_cmp                       1763.4 mV    2.3 mV
margin, settled output minus trip           1.43%        0.60%
==========================================  ===========  ===========

The margin at mean - 3 sigma was -0.37%. The amplifier made most of both the spread and the
systematic error. Runs of schematic variants of the amplifier on 30 samples each gave its sigma
as 9.9 mV as drawn, 8.0 mV with the input pair doubled, 7.6 mV with the mirror at L 4, and 4.8 mV
with both. The systematic part comes from the first stage's finite gain. The second stage must
sink VSG_pass/R_L, which spreads over the corners, while the mirror's diode level follows the tail
current, so out1 stands off the diode level by an amount that the first stage's gain of about 16
refers to the input. The nominal error at VOUT was -8.4, -1.6 and +8.8 mV at ss_cold, tt and
ff_hot. A mirror of W 5 L 4 moved it to +5.4, +13.8 and +25.6 mV, and W 10 L 4 to -9.4, -2.4
and +7.2 mV. W 7 L 4 gave -2.6, +5.1 and +15.8 mV, but the wake then drew up to 23 mA at ff_hot (note 1.36).
The mirror is now W 8 L 4, which gives -5.2, +2.2 and +12.5 mV, and the input pair is eight units
of W 7 L 2 a side. The new row pg_margin holds the margin at mean - 3 sigma over 30 samples at
each corner at 0.3% or more. On the schematic amplifier it read 0.68% at ss_cold with W 7, 0.55%
with W 8 and 0.33% with W 10.

1.33 Output noise
-----------------

The first .noise run gave 135.0, 130.1 and 138.9 uVrms from 10 Hz to 100 kHz at tt, ss_cold and
ff_hot, against the own row of 100 uVrms. The kit's poly resistors make the expected noise in
ngspice (two res_high_po_1p41 units in parallel gave 7.7180 nV/sqrt(Hz) at 27 C, equal to
4kT R/2). Flicker noise sets the density below about 3 kHz, but 77% of the power lies between
10 and 100 kHz, and 75% of the whole is thermal. The half-reference divider's 0.5 Mohm, gained
by three to the output, gave 39.5%, the amplifier's NMOS mirror 25.1% (78% of it flicker) and
the Gm(s) cell's NMOS reference stack 13.4%. The amplifier of note 1.32 with its mirror at W 7 and the
FB capacitor of note 1.31 gave 121.9 uVrms at tt. A MIM from VREFH to GND, which with the divider's 0.5 Mohm
makes a low-pass filter, then gave 96.7 uVrms with 20 pF (100.5 at ff_hot) and 92.8 with 39 pF
(95.6 at ff_hot). A mirror of W 14 L 8 on top gave 89.3 and 92.3 uVrms at tt and ff_hot, 3.5 uV
less for four times the mirror's area and a mirror row about 130 um wide, and was not taken.
nv_ref now holds 39 pF (140 x 140 um), whose 19 us time constant settles well inside the
sequencer's bias wait. After these changes the Gm(s) cell's NMOS and PMOS reference stacks make
44% of the power at tt, their bias from nv_bias 13% and the amplifier 21%.

At 2.4 V and 85 C the noise rises to 100.6 uVrms at tt and 104.5 at ss (extracted core), where
the Gm(s) cell and its bias make 60% of the power. A MIM of 10, 20 and 40 pF on the Gm(s) cell's
NMOS bias node, which filters its reference stack's noise above 180 kHz only, gave 102.9, 103.2
and 103.9 uVrms at ss, 2.4 V and 85 C on the extracted cell, no gain. Row output_noise_hot holds
that case and stays in signoff/pending.

1.34 Bench repairs
------------------

The gmz and aux benches now hold nv_div itself. The loop zero fz_khz is 1/(2 pi R_top C_eff)
with R_top measured at the corner, 102.4, 113.5 and 90.8 kohm at tt, ss_cold and ff_hot, where
the fixed 100 kohm had read 175.1 kHz at ss_cold for 154.3. ngspice joins any node named GND to
ground, subcircuit ports too, so a sense source at nv_div's bottom port read 0 A. The current is
sensed at the divider's top.

The load-step bench took its overshoot against the level at 10 mA, so it read the load
regulation (8.8, 6.8 and 12.3 mV). After the release to 50 uA the output climbs back from below
with a time constant of about 20 us at tt and 40 us at ff_hot and never rises above its settled
level. The run now lasts 240 us, the shortest at which ff_hot settles within 0.1 mV, and the
overshoot is taken against the level from 230 to 240 us.

The noise bench selects Sparse 1.3, because ngspice-45 refuses .noise under KLU, and gives VIN an
AC value, without which .noise stops without convergence. The kit's fully-on 5 V NMOS switches
in the shifters and the comparator get negative thermal noise. Their sum is -6.7e-17 V2 against
a total of 1.8e-8 V2, so the figure is unaffected.

The power-good margin bench forces the output through a source of 1 mohm once the sample has
settled and ramps it up through the trip window at 0.05 mV/us. A DC sweep took 46 s a run,
because every point of it ran gmin stepping, and the ramp takes 8 s. The comparator's delay
reads the trip 0.34 mV above the DC sweep's value at ss_cold, on the safe side.

1.35 Model parameters from their own measurements
-------------------------------------------------

The fit of note 1.28 left gm1, C1 and Cg free against the measured GATE/FB transfer and took the
tail current as 2 n Vt gm1. C1 and Cg traded against each other: C1 read 0.26, 0.53 and 2.39 pF
and Cg 11.5, 7.1 and 2.27 pF at ss_cold, tt and ff_hot, and the tail read 2.15 uA at tt where it
carries 5.94 uA. The model bench now copies nv_ea from the netlist with sense sources in its tail
and second stage, found by their nets, and reads both currents at the operating point. Two AC
injections in the loop deck give the admittance matrix of out1 and GATE, and each parameter is
one entry of it, so none is fitted. The matrix also shows 0.10 pF from out1 to GATE beside the
Miller capacitor (the second stage's Cgd and wiring), which the model holds as ea_cx. The second
stage runs in weak inversion, so its current now grows exponentially with out1 at the measured
gm2/I2 (16.9 /V at tt). With a linear law the model fell 8.57 mV against the transistors' 9.71 mV
into 4.7 uF without ESR, and now 9.85 mV. The slew deck's DC sweep ran gmin stepping at each of
its 101 points, so it now takes 9 points, and the model bench runs in about 45 s a corner
instead of 60 to 85 s. The new row model_loop_undershoot compares the step into 4.7 uF without
ESR, where the loop sets the answer. Most of that figure is the settled drop at 10 mA, so the
bench also prints both settled levels.

1.36 Soft-start device left at half the reference side
------------------------------------------------------

The first redraw doubled the amplifier's FB and VREFH input devices to eight units and left the
soft-start device on VSS at four. During the ramp the lower of VREFH and VSS takes the reference
side's current, so four VSS units had to carry what eight FB units carry, and the loop held FB
37 to 59 mV above VSS. Before release VSS tracks FB, so at release the whole offset reached the
amplifier at once, GATE fell from 3.6 V to 0.2 V within a microsecond and the wake drew 330 mA
at ff_hot, 228 mA at tt and 137 mA at ss_cold on the extracted core. Runs to 160 us of the ff_hot
wake deck with one change at a time gave 17.6 mA for the old amplifier, 319 mA with the pair
doubled alone and 42 mA with the mirror at W 5 L 4 alone. The soft-start device is now eight
units, as the FB side. The mirror's width then still set the peak, because at release out1 runs
to the diode level, which stands above the second stage's gate level at ff_hot by the systematic
offset of note 1.32. The same runs gave 23.1, 19.2, 18.1, 17.7 and 17.6 mA for W 7, 8, 8.5, 9
and 10, so W 8 was taken.

1.37 Gm(s) boost loop on the regulator's own bias
-------------------------------------------------

The aux bench fed the Gm(s) cell from an ideal 1 uA mirror. In the regulator IB_GMZ comes from
the beta multiplier of nv_bias, which gives 0.75 uA at ss with high resistors, 0.99 uA at tt and
1.35 uA at ff_hot. The bench now holds nv_bias behind its level shifter, enabled and at the
corner's supply as navela_core wires it, and row gm_aux_stability_high_line runs it at 3.6 V and
-20 C. On that bias the extracted cell's boost loop read 46.4 degrees at ss_cold, and at 3.6 V
and -20 C 42.5 degrees at ss and 44.0 degrees at tt (`signoff sim signoff/navela.toml aux`).

The boost loop's first pole is the virtual ground, where the common gate device's gm faces C1.
Its second pole is the gain node, where the boost amplifier's output resistance of about
1.6 Mohm at ss, 3.6 V and -20 C faces a few femtofarads. At 2.4 V the amplifier's load stands
near triode, which holds its gain down. At 3.6 V the load is a good current source, the gain
rises from 29.8 to 31.1 dB at ss and the crossover moves up against the second pole, which
stays where it was. The wiring of the gain and cascode gate nets, about 3.5 fF, costs 8.5 degrees
there, since the same extracted cell without its wiring capacitance reads 51.1 degrees.

The second pole lies at the input device's gm over the gain node's capacitance, and that gm
follows the amplifier's current, so the fix raises the current. The table lists the sizes run.
Rows marked copy are the extracted cell with the load's and diode's sizes changed in its
netlist, and rows marked drawn are redrawn and extracted cells run through `signoff sim`. The
margin is taken at ss, 3.6 V and -20 C, the Gm(s) lag at 7 MHz at ss_cold on the gmz bench, and
PSRR at 100 kHz at ss_cold and 2.4 V on the extracted core.

================================================  =============  ==========  ==============
Load device and its bias diode                    Margin (deg)   Lag (deg)   PSRR (dB)
================================================  =============  ==========  ==============
W 3.6 L 3 on W 0.42, as before (drawn)            42.5           28.1        34.0
W 10 L 3 on W 0.42 (drawn)                        51.2           31.9        33.1
W 10 L 3 on W 0.84 (copy)                         41.4           26.2        33.6
W 3.6 L 1.5 on W 0.42 (copy)                      58.4           37.7        not run
W 7.2 L 1.5 on W 0.84 (drawn, taken)              53.4           28.1        32.8
================================================  =============  ==========  ==============

A denser load leaves less headroom at ss_cold and 2.4 V, where it already had only 0.37 V across it,
so the lag and the supply rejection suffer there. A wider load at the same density adds more drain
and overlap capacitance to the gain node than its current gives back. The load is now W 7.2 L 1.5 on
a W 0.84 diode. It carries 4.1 uA at tt instead of 2.3 uA at half the former density, and keeps
0.34 V across it at ss_cold on the regulator's bias. The drawn cell keeps its outline and its 93
extracted MOS. The boost loop now keeps 53.4 degrees at ss, 3.6 V and -20 C, 55.7 at tt and 58.0 at
ff there, and 58.7 degrees or more at the three corners. At the range crossings of section 3 it
keeps 50.7 degrees or more. The Gm(s) lag at 7 MHz reads 31.2 degrees at ff_hot and 41.1 at ss,
2.4 V and 85 C (41.3 before), and the cell draws 8.7 uA at tt on the gmz bench instead of 6.3 uA,
which takes the ground current from 55.8 to 58.1 uA. Its start-up takes 15.4 us at worst instead of
12.5 us, against 40 us.

PSRR at 100 kHz at ss_cold falls from 34.0 to 32.8 dB. The same psrr deck with the Gm(s) cell's
VIN pin on a quiet copy of the supply reads 35.9 dB for both sizes, so the cell's VIN path costs
1.9 dB before and 3.1 dB now. At ss_cold the load's output conductance carries the VIN ripple
into the gain node, the boost loop turns it into a ripple on the virtual ground, and C1 passes
that to FB.

2. Run Times
============

The runs of `signoff run signoff/navela.toml` were timed in the clean-clone CI run of these
sources, with one ngspice thread a run, eight runs at a time on this machine and the two cell
configurations run beside them. Each run's time is taken from the creation of its deck or command
file to the last file it wrote, and the table sums them by bench. The sum is the time that the
run would take on one core.

==================  ======  =========================================
Bench               Runs    Summed time
==================  ======  =========================================
wake                3       37.0 min
seq                 6       22.0 min
supplies            3       19.0 min
cycle               1       16.7 min
stb                 6       10.5 min
gmz                 16      7.9 min
accuracy            30      7.5 min
pg_margin           90      6.0 min
planted faults      10      4.5 min
model               3       2.8 min
flow                1       1.2 min
other benches       52      4.7 min
whole run           221     139.9 min
==================  ======  =========================================

The sum was 124 minutes before the high-line stb runs (5.3 minutes), the 90 power-good margin
runs (6.0 minutes), the noise runs and the model's second step were added. It stays within the
160 minutes that keep CI inside its 120 minutes on a machine with two cores. The power-good
margin bench ramps the forced output instead of sweeping it, which took its 90 runs from an
estimated 69 to 6 minutes (note 1.34), and the model bench's shorter slew sweep saved about 1
minute a corner (note 1.35). The whole of .ci/run on the clean clone, with the three configurations side by side,
took 20.9 minutes of wall time. An earlier clean-clone run of the same design, with the plot runs
of `make plots` beside it, summed to 144.8 minutes.

The table is from the clean-clone run before note 1.37, whose design adds three aux runs of
about 7 s each. The clean-clone run of that design ran beside the range crossings and the plot
runs, up to 13 simulations on the eight cores, so its runs summed to 433 minutes and its .ci/run
took 63.7 minutes of wall time. Those figures measure the load beside it, not the design. On the
same machine two wake runs at tt at once took 750 s each, and eight at once took 1349 to 1416 s
each. Two earlier clean-clone runs of the same sources, with nothing beside them, stopped the
wake and cycle runs at their 30 minutes. signoff/navela.toml therefore sets patience = 2, which
doubles every run's time-out. A machine with two cores runs two simulations at once, near their
speed alone, so the summed time of the table still sets its CI time there.

With the first drawn nv_gmz of 523 extracted MOS a wake run took 20 minutes and the cycle 29.
The wake and cycle runs take a 0.2 us maximum step. With gear integration the sequencer bench
gave the same sequence at 0.5, 1 and 2 us maximum steps in the same time, because the solver
steps finely through every clock edge whatever the cap, so the cap was left as it was.

3. Range Crossings
==================

Each block's shortest bench, the noise bench and the wake were run once at five crossings that
the three locked corners leave out, with `make crossings` (crossings/navela_crossings.toml, no
mismatch samples), on the extracted amplifier of notes 1.32 and 1.36, the extracted Gm(s) cell
and the FB and VREFH filters of notes 1.31 and 1.33. After the Gm(s) cell's change of note 1.37
the benches that hold it (gmz, aux, dropout, iq, stb, loadstep, psrr, noise, pd and wake) were
run again at the five crossings with `signoff sim crossings/navela_crossings.toml`. The bias,
bias_line, ss, ea, pg, ls and seq benches hold no Gm(s) cell and keep the figures of the run
before. The crossings are listed below.

=================  =========  ======  ======  =======  ==========
Crossing           Process    VIN     Temp    R and C  VLOGIC
=================  =========  ======  ======  =======  ==========
ss_hot             ss         2.4 V   85 C    high     1.62 V
ff_low_hot         ff         2.4 V   85 C    low      1.62 V
ff_low_cold        ff         2.4 V   -20 C   low      1.62 V
ss_passive_low     ss         2.4 V   -20 C   low      1.62 V
ff_passive_high    ff         3.6 V   85 C    high     1.98 V
=================  =========  ======  ======  =======  ==========

The table gives the main figures at each crossing. Every row of the specification holds there,
the stretch row PSRR at 100 kHz too. The phase margin at 3.6 V and -20 C is that of the row
phase_margin_high_line, and the boost loop margin there that of row gm_aux_stability_high_line,
each run with the crossing's process and passives.

=========================  ========  ==========  ===========  ==============  ===============
Figure                     ss_hot    ff_low_hot  ff_low_cold  ss_passive_low  ff_passive_high
=========================  ========  ==========  ===========  ==============  ===============
phase margin (deg)         62.8      61.8        55.8         56.2            62.2
same, 3.6 V, -20 C (deg)   58.5      56.5        56.5         56.9            58.1
dropout (mV)               91.7      77.7        64.4         101.3           77.0
undershoot (mV)            11.9      12.1        10.5         10.4            12.0
wake-up time (us)          793       563         523          523             803
wake-up error (%)          0.33      0.57        0.09         0.41            0.52
wake inrush (mA)           9.8       18.2        19.3         19.8            12.4
PSRR at 1 kHz (dB)         51.6      51.6        53.9         52.8            52.1
PSRR at 100 kHz (dB)       32.9      35.7        37.5         35.3            34.2
ground current (uA)        53.5      68.1        64.7         70.2            49.8
boost loop margin (deg)    72.4      73.3        60.0         61.2            74.4
same, 3.6 V, -20 C (deg)   53.4      58.0        58.0         50.7            61.4
Gm(s) lag at 7 MHz (deg)   41.1      34.5        21.3         23.0            37.6
loop zero (kHz)            147.8     243.9       254.6        258.5           145.6
Gm(s) start-up (us)        16.7      15.7        14.1         14.7            15.4
output noise (uVrms)       104.6     95.7        82.0         81.7            105.1
pg_cmp to PG (cycles)      10        10          10           10              10
=========================  ========  ==========  ===========  ==============  ===============

Three own rows miss at the crossings. The Gm(s) cell's lag at 7 MHz exceeds its 35 degree
budget at the hot crossings (41.1 degrees at ss_hot), because its half-power frequency falls to
14.8 MHz at 85 C and 2.4 V. The loop's phase margin there stays at 61.8 degrees or more, so the budget of one 10 MHz pole is broken without the loop losing its margin. The case is
kept as row gmz_phase_hot and stays in signoff/pending after the four changes of note 1.26.

The loop zero, now taken with the R_top measured at each corner (note 1.34), falls to 147.8 kHz
at ss_hot and 145.6 kHz at ff_passive_high, under the 150 kHz of row gmz_zero, and rises to
258.5 kHz at ss_passive_low, close to its 260 kHz. R_top and K C1 both follow the passives, and
at 85 C the high resistors rise further, so the zero spreads over nearly the whole window. The
loop keeps its margin at all five crossings. The case is kept as row gmz_zero_hot (2.4 V and
85 C at every corner), which stays in signoff/pending.

The output noise exceeds 100 uVrms at the two hot crossings with high resistors (104.6 and 105.1
uVrms), as in row output_noise_hot of note 1.33. The Gm(s) cell's boost loop keeps 60.0 degrees
or more at the crossings, and at 3.6 V and -20 C it keeps 50.7 degrees with the slow process
and low passives, the lowest of row gm_aux_stability_high_line at any crossing.

The stretch row PSRR at 100 kHz was also run at fs, 2.4 V and -20 C, a crossing the table does not
hold, where it read 26.0 dB before notes 1.31 to 1.33, and 27.9 dB after them. After note 1.37 it
reads 27.6 dB with nominal passives on the extracted core (`signoff sim` of psrr with an fs corner
added to a copy of the configuration), against 30 dB. Its loop gain at 100 kHz is set by the
amplifier's gain-bandwidth, which row ea_gain_bandwidth holds at 8 MHz or less, so the case is
recorded and not mended. The phase margin at that crossing is 56.8 degrees, and 58.4 degrees at
3.6 V and -20 C.
