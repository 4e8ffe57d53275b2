.. ======================================================================
.. datasheet.rst  Navela 10 mA LDO regulator datasheet
.. ======================================================================

========================================
Navela 10 mA Low-Dropout Regulator Macro
========================================

1. Description
==============

Navela is a 10 mA low-dropout regulator hard macro for SKY130. It makes a 1.8 V analog rail from
a 2.4 to 3.6 V cell over -20 to 85 C, and every device is one of the kit's 5 V parts
(g5v0d10v5 MOS, cap_mim_m3_1 and res_high_po). The loop zero is made inside the macro. A
transconductor Gm(s) = G0 (1 + s/wz1) senses VOUT through the MIM capacitor C1 and feeds the
feedback node, which places a zero near 200 kHz whatever output capacitor is fitted (Chava and
Silva-Martinez, "A Robust Frequency Compensation Scheme for LDO Regulators", sections 3 and 4). A
synthesised sequencer on the always-on logic rail wakes the regulator from EN, releases its
soft-start once the bias has settled and asserts PG once the output has held for eight clock
cycles.

The main features are listed below. Their figures are the worst of the sign-off run of
section 5.

- 10 mA load, 1.8 V output, 2.4 to 3.6 V input, -20 to 85 C
- Stable with any ceramic capacitor of 1 to 4.7 uF and ESR of 0 to 1 ohm, 58.3 degrees or more
- 58.1 uA ground current at no load, 0.13 uA in power-down at 85 C
- Wake-up from EN to power-good into 2.2 uF and 1 mA in 733 us or less at the sign-off corners
  and 803 us or less at the range crossings of the design notes, section 3, 19.4 mA peak input
- PSRR of 51.6 dB at 1 kHz and 32.8 dB at 100 kHz at 2.4 V and 10 mA
- Output noise of 95.8 uVrms or less from 10 Hz to 100 kHz at 10 mA
- Power-good after eight consecutive high samples of a 98% comparator
- Output error untrimmed, 1.5% or less from 50 uA to 10 mA over line, corners and ten mismatch
  samples

2. Block Diagram
================

The diagram shows the signal path and the control path. The error amplifier nv_ea and the Gm(s)
cell nv_gmz are drawn in Magic. The other analog cells are schematics, and the sequencer nv_seq
is SystemVerilog synthesised to sky130_fd_sc_hd.

.. code-block:: text

    VLOGIC --+---------------------------------------+
    CLK -----| nv_seq   EN sync, 10-cycle bias wait, |-- bias_en, ss_rel --> nv_ls --> VIN domain
    EN ------|          soft-start release,          |<-- pg_cmp -- nv_pg <-- PGTAP, VREF
    PG <-----|          8-cycle power-good filter    |
             +---------------------------------------+
    VIN ---- nv_bias   beta multiplier with start-up --> IB_EA, IB_GMZ, IB_PG, IB_SS
    VREF --- nv_ref    1:1 res_high_po divider, 39 pF noise filter --> VREFH (0.6 V)
             nv_ss     I_ss = VREF/R/40 into C_ss --> VSS (tracks FB until ss_rel)
    VREFH, VSS --> nv_ea (lower reference wins)    FB --> nv_ea
             nv_ea     two-stage Miller amplifier -- GATE --> nv_pass -- VOUT --> C_out, ESR, load
             nv_div    VOUT - R_A - PGTAP - R_B - FB - R_C - GND   (147 equal units, 2.3 pF at FB)
             nv_gmz    C1 from VOUT into a boosted virtual ground, K C1 dVOUT/dt into FB

3. Pins
=======

The macro has the pins below.

======  =========  ==============  ========================================================
Pin     Direction  Domain          Function
======  =========  ==============  ========================================================
VIN     supply     2.4 to 3.6 V    cell input, source of the pass device
GND     supply     0 V             ground and substrate tap
VOUT    output     1.8 V           regulated rail, 0 to 10 mA, 1 to 4.7 uF outside the macro
VREF    input      1.2 V           buffered bandgap reference
VLOGIC  supply     1.62 to 1.98 V  always-on logic rail of the sequencer and level shifters
CLK     input      VLOGIC          100 kHz sequencer clock
EN      input      VLOGIC          enable; low powers down and resets the sequencer at once
PG      output     VLOGIC          power-good
======  =========  ==============  ========================================================

4. Operating Conditions
=======================

The regulator works over the conditions below. The figures of section 5 are the worst at the
three sign-off corners that follow the table, and at the extra supply and temperature that some
rows name. Between the corners a figure can be worse, as the range crossings of the design notes,
section 3, show for the wake-up time.

=============================  ================  ============================================
Condition                      Range             Note
=============================  ================  ============================================
input voltage VIN              2.4 to 3.6 V      dropout sets the lowest useful VIN
logic rail VLOGIC              1.62 to 1.98 V    must be up before EN rises
temperature                    -20 to 85 C
reference VREF                 1.2 V             1 kohm source in the benches
clock CLK                      100 kHz           20 ns edges in the benches
load current                   0 to 10 mA        stability shown from 50 uA
output capacitor               1 to 4.7 uF       ceramic, ESR 0 to 1 ohm
=============================  ================  ============================================

The corners of the sign-off are tt (3.0 V, 27 C, VLOGIC 1.8 V), ss_cold (2.4 V, -20 C, slow
devices, high resistors and capacitors, VLOGIC 1.62 V) and ff_hot (3.6 V, 85 C, fast devices,
low resistors and capacitors, VLOGIC 1.98 V).

5. Electrical Characteristics
=============================

The tables are written by tools/datasheet_table.py from `signoff run signoff/navela.toml` of the
sources that carry this datasheet, run on 2026-12-26. Each row gives its limit, the worst figure
over the three corners and any mismatch samples or extra conditions of the row, where that
figure falls, and the netlist it comes from. "Extracted core" means the drawn nv_ea and nv_gmz
from their Magic extraction (capacitance only) with the other cells as schematics with junction
areas and estimated wire loads. The output error is untrimmed.

.. include:: electrical.rst

Three of the design's own rows are missed and stay open in signoff/pending. Row gmz_phase_hot,
the Gm(s) cell's lag at 7 MHz at 2.4 V and 85 C, is missed at ss and tt after four recorded
changes (design notes, section 1.26), while the loop keeps its phase margin at the hot crossings
(design notes, section 3). Row output_noise_hot, the output noise at 2.4 V and 85 C, reads 104.6
uVrms at ss and 100.6 uVrms at tt against 100 uVrms (design notes, section 1.33). Row
gmz_zero_hot, the loop zero at 2.4 V and 85 C, reads 147.8 kHz at ss against its 150 to 260 kHz
window (design notes, section 3).

6. Typical Curves
=================

The curves come from the tt runs of the sign-off run of section 5 with the extracted core, and
are drawn by tools/plots.py. `make plots` draws them anew from single runs of the same benches at
tt. Each plot names its bench.

The loop gain at 10 mA into 1 uF with no ESR crosses 0 dB at 275 kHz with 59.6 degrees of phase
margin (loopgain bench). Without the Gm(s) cell, with its divider alone between VOUT and FB, the
same loop crosses at 206 kHz with 12.5 degrees.

.. image:: loop_gain.png

The Gm(s) cell's own transfer is drawn as an equivalent capacitance and its lag from an ideal
capacitor.

.. image:: gmz_response.png

The load step from 50 uA to 10 mA in 100 ns into 1 uF with 1 ohm ESR.

.. image:: load_step.png

The wake-up sequence from EN into 2.2 uF and 1 mA.

.. image:: wake.png

The rejection of a ripple on VIN at 2.4 V and 10 mA into 1 uF.

.. image:: psrr.png

The output noise density at 10 mA into 1 uF (noise bench). Section 6.1 gives its figures.

.. image:: noise.png

6.1 Output Noise
----------------

The output noise comes from an ngspice .noise run of the core and pass device at 10 mA into 1 uF
with 10 mohm ESR, with the reference source noiseless (noise bench, rows output_noise and
output_noise_hot). The regulator has no clocked part in its signal path, so the figure is the
small-signal noise of the operating point. The table gives the noise integrated from 10 Hz to
100 kHz and the density in nV/sqrt(Hz) at three frequencies, from the sign-off run of section 5.

=====================  =============  =======  =======  =======
Condition              Total (uVrms)  10 Hz    1 kHz    100 kHz
=====================  =============  =======  =======  =======
tt, 3.0 V, 27 C        92.8           2573     502      246
ss_cold, 2.4 V, -20 C  89.6           2558     492      235
ff_hot, 3.6 V, 85 C    95.8           2614     511      253
ss, 2.4 V, 85 C        104.6          2707     563      269
=====================  =============  =======  =======  =======

Flicker noise sets the density below about 3 kHz, and thermal noise above. A 39 pF filter at
VREFH removes most of the half-reference divider's thermal noise. What remains is set mostly by
the Gm(s) cell's reference stacks and bias, whose noise current flows into FB and through R_top
to the output, and by the amplifier's input pair and mirror. At 85 C with the slow process the
noise exceeds 100 uVrms.

7. Operation
============

7.1 Wake-up and Power-down
--------------------------

While EN is low the sequencer holds bias_en, ss_rel and PG low. The bias cell, amplifier and Gm(s)
cell draw no current, the amplifier pulls GATE to VIN and the output discharges through its
divider and load. EN is synchronised by two flops. On the third clock edge after EN rises, bias_en
turns the bias on, and ten cycles later ss_rel releases the soft-start capacitor, which until then
has tracked FB. The reference of the amplifier then rises from FB's level at about 1.8 V/ms at tt
until VREFH takes over, so a re-enable with the output still charged ramps from where the output
stands. The comparator pg_cmp rises once PGTAP, 100/147 of VOUT, passes VREF, that is at 98.0% of
1.8 V. PG follows after two synchroniser flops and eight consecutive high samples. In GOOD, two
consecutive low samples drop PG and the count restarts. EN low clears every state at once.

7.2 Real-Number Model
---------------------

model/navela_model.sv is a SystemVerilog model of the regulator in real variables, advanced by
backward Euler at a fixed step. It holds the amplifier's two stages with gm, output resistance,
Miller capacitor with its zero resistor and the direct capacitance from out1 to GATE, a second
stage whose current grows exponentially with its gate voltage as in weak inversion, the pass
device as a current table with its output conductance, the GATE and FB capacitances, the
divider, the Gm(s) cell as K C1 s/(1 + s tau), the output capacitor with its ESR, and the bias
delay, soft-start ramp and power-good comparator. The model bench (tools/model_bench.py) takes
each parameter at each corner from its own block run of the extracted core. The amplifier's tail
and second-stage currents come from sense sources added to a copy of nv_ea, and its gm, output
resistances and node capacitances from the admittances of two AC injections, so nothing is
fitted. The bench compares the model's undershoot with the transistors' for the specification's
step into 1 uF with 1 ohm ESR, and for the same step into 4.7 uF without ESR, where the loop sets
the answer. The model's figures are rows model_undershoot, model_loop_undershoot and model_zero
of section 5.

8. Application Information
==========================

8.1 Output Capacitor
--------------------

Fit a ceramic capacitor of 1 to 4.7 uF with an ESR of 0 to 1 ohm from VOUT to GND. The internal
zero keeps the phase margin at 45 degrees or more over that whole range and any load from 50 uA
to 10 mA, so no series resistor is needed. In the sign-off run of section 5 the worst case is 1 uF
with no ESR at 10 mA, 58.3 degrees at ss_cold, and 56.5 degrees at 3.6 V and -20 C. With 1 ohm of
ESR the loop gain above the ESR zero would lie near 0 dB up to 10 MHz, where the Gm(s) cell's
boost loop takes the phase. A 2.3 pF capacitor from FB to GND ends that plateau near 2 MHz, so
with 0.3 or 1 ohm of ESR the loop keeps 71 degrees or more, and the loop gain stays 8.4 dB or
more below 0 dB wherever the margin would be under 45 degrees.

8.2 Supply Order and Enable
---------------------------

EN must be low while VLOGIC ramps up, and VLOGIC must stay up while EN is high. The level
shifters hold the VIN-side enables low while VLOGIC is absent, so VIN may come up first. CLK
must run whenever EN is high. VREF must be settled before EN rises, because the soft-start ramp
and the power-good threshold both follow it.

8.3 Output Error
----------------

The output is not trimmed. Its error from 50 uA to 10 mA over line, corners and ten mismatch samples
stays within 1.5% of 1.8 V in the sign-off run of section 5, against the 3% limit. The run does not
include no load. It includes the offset of the amplifier, the Gm(s) cell's DC current through the
divider's upper resistor, the divider's mismatch and VREFH's. The reference itself is taken as
exact, so a bandgap's own error adds to these figures.

The settled output must also lie above the power-good comparator's rising trip, 98% of 1.8 V, on
every die, or PG never asserts. Over 30 mismatch samples at each corner the settled output at 1 mA
stays above the trip of the same sample by 0.92% or more of 1.8 V at mean - 3 sigma, at ss_cold
(row pg_margin). The amplifier's offset makes most of that spread (design notes, section 1.32).

9. Layout
=========

The error amplifier and the Gm(s) cell are drawn by the Magic scripts in layout/ with the kit's
device generators. The amplifier's input pair and soft-start device, eight units each, share two
cross-coupled common-centroid rows with dummies at both ends, and C1 is four units in common
centroid inside a ring of dummy plates. Both pass DRC in KLayout and Magic and match their
schematics in LVS. The table gives their size from the sign-off runs of signoff/nv_ea.toml and
signoff/nv_gmz.toml.

======  ===============  ============  =============
Cell    Size             Area          Extracted MOS
======  ===============  ============  =============
nv_ea   92.8 x 64.3 um   5,969 um2     93
nv_gmz  348.7 x 75.0 um  26,167 um2    93
======  ===============  ============  =============

.. image:: nv_ea_layout.png

.. image:: nv_gmz_layout.png

The other cells are not drawn yet, so the macro's area is an estimate. Their devices cover about
49,800 um2 (pass device 3,700, reference divider 8,800 with its 19,600 um2 filter capacitor,
soft-start 9,500, bias 2,100, output divider 2,600 with its 1,200 um2 FB capacitor, power-good
comparator 1,300, two level shifters 800). The first drawn cells came to about twice the device
area of their schematics, so the undrawn cells are taken at twice theirs, 99,600 um2. With the
drawn 32,100 um2 and the sequencer's 50 x 50 um die from the OpenROAD flow, the macro is
estimated at 0.13 mm2. The figures are sums of device areas, not a layout.
