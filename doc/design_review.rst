.. ======================================================================
.. design_review.rst  Faults found in the plan and their cover
.. ======================================================================

================================
Navela Design Review of the Plan
================================

1. Scope
========

The plan was reviewed against the specification before any circuit was drawn. Each finding below
was worked out as a concrete failing case, and the plan was changed where the case held. Four
further cases from a second reading of the plan are entered as findings 10 to 13. No limit of the
specification was eased for any of them.

2. Findings
===========

The table lists each failing case, its severity, the fix taken and the run that covers it. A run
named by a bench prints its figure when ``signoff run signoff/navela.toml`` is made, and the rows
of the project's own are in signoff/navela.toml.

.. list-table::
   :header-rows: 1
   :widths: 4 38 12 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - 1
     - Reference on the plus input and FB on the minus input gives positive feedback with a PMOS
       pass, so GATE latches at GND and VOUT goes to VIN.
     - blocks every row
     - GATE rises when FB rises. The first stage output is taken on the FB side of the PMOS
       pair and the mirror diode sits on the reference side.
     - stb (lf_phase_deg near 0 at 10 Hz, every case has one falling 0 dB crossing), iq regulates
   * - 2
     - An NMOS pair cannot follow a reference ramped from 0 V at ss_cold, so GATE falls to GND
       and the pass dumps 60 to 300 mA into the output capacitor.
     - blocks the wake rows
     - FB is VOUT/3 and the amplifier works at 0.6 V with a PMOS pair. VSS drives a second
       reference device (the lower gate wins). GATE is held at VIN until ss_rel.
     - wake at every corner (inrush_ma beside the rows)
   * - 3
     - The 98% power-good trip sat inside the static error budget, so a part at -2.1% never
       asserts PG, and small load steps toggle it.
     - blocks the wake rows
     - Static error budget of 1.2% at 3 sigma, hysteresis of 0.5% below the trip, PG falls only
       after two low samples.
     - accuracy with 10 mismatch samples (err_pct, pg_low), cycle holds PG through the 10 mA step
   * - 4
     - The FB node pole was missing from the loop budget, and the amplifier's bandwidth allowed
       too much flat loop gain above the ESR zero.
     - blocks phase_margin
     - Divider of 150 kohm (Thevenin 34 kohm at FB), A0 beta p1 below 8 MHz, GATE pole above
       3 MHz.
     - stb grid of 30 cases at every corner
   * - 5
     - Mirrors matched for a small DC error put the Gm(s) cell's mirror pole near 2 MHz at K = 4.
     - blocks accuracy or phase_margin
     - K = 1 with about 1 uA a branch and a matched cancelling source.
     - gmz (idc_na, gmz_pole_mhz) and accuracy samples
   * - 6
     - A warm re-enable with VOUT near 1.8 V finds pg_cmp high, so PG rises while the reference
       is still low, and a 10 mA load then pulls VOUT down.
     - blocks the wake error
     - C_ss tracks FB until ss_rel, so the ramp starts where the output is.
     - cycle re-enables after 50 us off with VOUT charged
   * - 7
     - With VIN up and VLOGIC absent the shifters can enable the bias. With VIN absent pg_cmp
       can read good. With EN high while VLOGIC ramps the state flops start anywhere.
     - breaks power-down
     - Shifter outputs read low without VLOGIC, pg_cmp needs current from a powered VIN side,
       unused state codes go to OFF, EN must be low while VLOGIC ramps.
     - supplies (sup_vout_mv, sup_pg_mv), ls; the reset test of the sequencer is pending
   * - 8
     - PSRR is loop gain divided by (1 - k + gds/gm_p), and a plain second stage gives k near
       0.5 and 44.5 dB at ss_cold.
     - blocks psrr_1k
     - The second stage load is a resistor to VIN, so GATE follows VIN. The schematic gives
       k = 0.88 at 1 kHz and tt (design notes 1.5 and 1.15).
     - psrr at every corner at 2.4 V
   * - 9
     - CI time was not shown for the whole-circuit runs with the transistor sequencer.
     - erodes the CI time
     - The wake and cycle runs are timed with a 0.2 us maximum step.
     - design notes, CI log times
   * - 10
     - A die with normal mismatch may settle within the accuracy row but below the power-good
       trip plus the comparator's offset, and waits in RAMP for ever.
     - blocks wake-up on some dies
     - Hysteresis below the 98% trip, comparator offset budget of 4 mV at 3 sigma, and the
       accuracy bench reports pg_low for every mismatch sample.
     - accuracy (pg_low, row pg_at_accuracy), pg
   * - 11
     - pg_cmp entered the state and counter flops without a synchroniser, so one edge could be
       taken two ways and leave GOOD for an unused code.
     - switches the rail off under load
     - pg_cmp passes two flops and only the second feeds the logic.
     - seq bench on the transistor sequencer; the logic bench is pending
   * - 12
     - A MIM capacitor across R_top, kept as a fallback for the FB pole, lowers that pole and
       costs 16 degrees at 10 mA, 1 uF and 1 ohm.
     - blocks phase_margin
     - The fallback is removed. The divider is 147 units of about 1.02 kohm (150 kohm, R_top
       100 kohm) and K C1 is 8 pF, so that R_top K C1 stays near 0.8 us (zero near 200 kHz).
     - stb, gmz
   * - 13
     - Blocks that meet every loop budget can still lose 20 degrees when three 10 MHz poles
       stack near a 9 MHz crossover.
     - blocks phase_margin
     - A0 beta p1 is held below 8 MHz, and the Gm(s) cell's whole lag is held to that of one
       10 MHz pole (gmz_phase_7m_deg of 35 degrees or less).
     - stb, ea (row ea_gain_bandwidth), gmz (rows gmz_pole and gmz_phase)

3. Review of the First Cut
==========================

The first cut's netlists and benches were read again and rerun at the three corners and at five
range crossings outside them. Each finding below is a failing case seen in those runs. Its fix
and covering run are given in the same way as above.

.. list-table::
   :header-rows: 1
   :widths: 4 38 12 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - 14
     - The wake drew 33 mA at tt, 38 mA at ss_cold and 58 mA at ff_hot into 2.2 uF and 1 mA,
       set by a GATE undershoot at release, and the ramp time spread 2.6 to 1 over the corners.
       A coin cell of 10 to 50 ohm would dip 0.5 to 2 V under such a peak.
     - erodes the wake, risks the logic rail
     - The soft-start current comes from VREF across a res_high_po, so the ramp spreads with
       R C alone, and the ramp waits for the pass to conduct (design notes 1.19).
     - wake at every corner (row wake_inrush, 25 mA at most)
   * - 15
     - The bias cell's outputs moved 4%/V with VIN, which set most of the amplifier's gate
       tracking and left PSRR at 1 kHz 2.5 dB of margin.
     - erodes psrr_1k
     - Every drain that followed VIN is cascoded (design notes 1.18).
     - bias_line (row bias_line, 1%/V at most), psrr
   * - 16
     - At ff, 2.4 V and -20 C the dropout run ended at 1.85 V before the output fell 1%, and
       printed no figure.
     - a corner with no figure
     - The input ramps to 1.7 V, and a run with no 1% point says so and gives no figure
       (design notes 1.20).
     - dropout at the corners and the crossings
   * - 17
     - At ff, 2.4 V, a 1.62 V logic rail and -20 C PG rose 30 clock cycles after pg_cmp instead
       of 10.
     - wake time and PG timing untrustworthy
     - The trapezoidal rule rang on the kit flops' bare inner nodes and flipped a holding latch.
       Every deck with the transistor sequencer integrates with gear (design notes 1.21).
     - seq (rows seq_pg_cycles and seq_pg_cycles_crossing)
   * - 18
     - The xschem views of the first cut were a grid of devices joined by labels, so the
       topology of the cells to be drawn could not be read.
     - blocks a design review of the drawn cells
     - nv_ea and nv_gmz are hand-drawn schematics with wires and signal flow, and xschem
       netlists them for the benches and LVS.
     - lvs of signoff/nv_ea.toml and signoff/nv_gmz.toml

4. Review of the Drawn Core, the Model and the Flow
===================================================

The landing with the drawn amplifier and Gm(s) cell, the model and the sequencer flow was read as
netlists, layout scripts, benches and waveforms, and its benches were rerun at range crossings
and in cases that no bench held. Each finding below is a failing case seen in those runs. Findings
21 and 22 are taken up with the current limit and the output discharge, and are listed here with
their failing case only.

.. list-table::
   :header-rows: 1
   :widths: 4 38 12 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - 19
     - At ss, 3.6 V and -20 C the loop crossed near 10 MHz with 39.1 degrees at 10 mA and 1 ohm
       ESR, for 1 uF and 4.7 uF. Above the ESR zero the loop gain lay on a plateau within 3 dB
       of 0 dB from 1 to 10 MHz, lifted at high line by the pass device's gain.
     - blocks phase_margin inside the specification's ranges
     - A 2.3 pF MIM from FB to GND ends the plateau near 2 MHz, so the loop crosses at 3 to
       6 MHz while the Gm(s) feedback still leads (design notes 1.31).
     - stb (rows phase_margin and phase_margin_high_line, with plateau_db and
       gain_under_45_db printed)
   * - 20
     - At ss_cold, 3.0 V and 1 mA the settled output lay 1.43% above its own power-good trip on
       average with 0.60% sigma over 30 samples, so about 0.6% of dies would never assert PG.
       The amplifier's offset made most of the spread and of the -0.7% systematic error.
     - blocks the wake rows in production
     - The amplifier's input pair is doubled and its mirror is W 7 L 4, which cuts the
       amplifier's sigma at VOUT from 9.9 to 4.8 mV and centres its systematic error over the
       corners (design notes 1.32).
     - pg_margin (row pg_margin, 30 samples a corner, mean - 3 sigma)
   * - 21
     - With VOUT shorted through 0.1 ohm from 1 mA the input drew 254 mA at tt, 144 mA at
       ss_cold and 367 mA at ff_hot, steadily.
     - reliability
     - Taken up with the current limit, the next function to be built.
     - short-circuit bench, to come
   * - 22
     - With EN high, VIN dipping to 1.5 V for 300 us and recovering in 10 us drew 52 to 152 mA
       on recovery, because the soft-start had no hold once released.
     - reliability
     - Taken up with the re-armed soft-start, the next function to be built.
     - dip bench, to come
   * - 23
     - The model's amplifier parameters were traded by a fit (tail 2.15 uA where 5.94 uA
       flows, C1 and Cg moving 9 and 5 times in opposite directions over the corners), and the
       undershoot row passed largely on the 9.95 mV across the 1 ohm ESR.
     - model cannot be trusted beyond its one row
     - Every parameter comes from its own operating point or admittance, none is fitted, and
       the step into 4.7 uF without ESR is compared too (design notes 1.35).
     - model (rows model_undershoot, model_zero and model_loop_undershoot)
   * - 24
     - The gmz bench took the loop zero with a fixed 100 kohm where R_top is 113.5 kohm at
       ss_cold, and read 175.1 kHz for 154.3 kHz. The gmz and aux benches used stand-in
       resistors for the divider.
     - a figure not from its simulation
     - The zero uses the R_top measured at the corner, and both benches hold nv_div
       (design notes 1.34).
     - gmz (row gmz_zero), aux
   * - 25
     - PSRR at 100 kHz read 26.0 dB at fs, 2.4 V and -20 C, against the stretch row's 30 dB.
     - stretch row missed inside the ranges
     - Not mended. After the changes of findings 19, 20 and 27 PSRR at 100 kHz reads 32.8 dB
       or more at the three corners and 27.6 dB at fs, 2.4 V, -20 C with nominal passives on the
       extracted core. More loop gain at 100 kHz would break row ea_gain_bandwidth (design
       notes, section 3).
     - psrr at the three corners and at fs, 2.4 V, -20 C
   * - 26
     - The sign-off runs summed to 124 CPU-minutes, against 120 minutes of CI on a machine that
       may have two cores.
     - CI may stop landing
     - The summed run time is recorded at each change and held within 160 CPU-minutes
       (design notes, section 2).
     - design notes, run times
   * - 27
     - On nv_bias, not the aux bench's ideal 1 uA, the boost loop read 42.5 degrees at ss,
       3.6 V, -20 C.
     - row missed inside the ranges
     - Boost amplifier load at 4.1 uA, half its density (design notes 1.37).
     - aux (row gm_aux_stability_high_line)
