<!-- ====================================================================== -->
<!-- README.md  Navela regulator overview, results and use                   -->
<!-- ====================================================================== -->

# Navela

Navela is a 10 mA low-dropout regulator hard macro for SKY130, built from the kit's 5 V devices
(g5v0d10v5). It makes a 1.8 V analog rail from a 2.4 to 3.6 V cell over -20 to 85 C, wakes and
powers down in a fixed sequence, and stays stable with any ceramic output capacitor of 1 to
4.7 uF and ESR of 0 to 1 ohm. The loop zero is made inside the macro: a transconductor
Gm(s) = G0 (1 + s/wz1) senses VOUT through the MIM capacitor C1 and feeds the feedback node, so a
zero near 200 kHz stands wherever the output capacitor's ESR zero falls (Chava and Silva-Martinez,
"A Robust Frequency Compensation Scheme for LDO Regulators", sections 3 and 4).

## 1. Block Diagram

The diagram shows the signal path and the control path. Every analog block is a leaf cell in
cells/, and cells/navela_ldo.spice assembles them. The error amplifier nv_ea and the Gm(s) cell
nv_gmz are drawn in Magic, and every bench simulates their extracted netlists.

```
 VLOGIC ─┬───────────────────────────────────────┐
 CLK ────┤ nv_seq   EN sync, 10-cycle bias wait, │── bias_en, ss_rel ──> nv_ls ──> VIN domain
 EN ─────┤          soft-start release,          │<── pg_cmp ── nv_pg <── PGTAP, VREF
 PG <────┤          8-cycle power-good filter    │
         └───────────────────────────────────────┘
 VIN ─── nv_bias   beta multiplier with start-up ──> IB_EA, IB_GMZ, IB_PG, IB_SS
 VREF ── nv_ref    1:1 res_high_po divider, 39 pF noise filter ──> VREFH (0.6 V)
         nv_ss     I_ss = VREF/R/40 into C_ss ──> VSS (tracks FB until ss_rel, runs once the pass conducts)
 VREFH, VSS ──> nv_ea (lower reference wins)    FB ──> nv_ea
         nv_ea     two-stage Miller amplifier ── GATE ──> nv_pass ── VOUT ──> C_out, ESR, load
         nv_div    VOUT ─ R_A ─ PGTAP ─ R_B ─ FB ─ R_C ─ GND   (147 equal units, 2.3 pF at FB)
         nv_gmz    C1 from VOUT into a boosted virtual ground, K·C1·dVOUT/dt into FB
```

## 2. Results

The table below gives the figures of the specification's rows from `signoff run
signoff/navela.toml` at tt (3.0 V, 27 C), ss_cold (2.4 V, -20 C) and ff_hot (3.6 V, 85 C), in the
clean-clone CI run of these sources. The error amplifier and the Gm(s) cell are simulated from
their extracted layouts (Magic, C only) in every bench that holds them, and the other cells from
their schematics with junction areas and estimated wire loads. The View column says which. No
bench yet simulates a fully extracted regulator, since seven analog cells are not drawn. The
worst value over the corners is shown, with the corner where it falls. The output error is
untrimmed.

| Row                        | Limit       | Worst      | Where              | Bench      | View               |
|----------------------------|-------------|------------|--------------------|------------|--------------------|
| phase margin               | >= 45 deg   | 58.3 deg   | ss_cold            | stb        | extracted core     |
| ground current             | <= 80 uA    | 58.1 uA    | tt                 | iq         | extracted core     |
| dropout at 10 mA           | <= 250 mV   | 83.8 mV    | ss_cold            | dropout    | extracted core     |
| undershoot, 50 uA to 10 mA | <= 60 mV    | 11.8 mV    | ff_hot             | loadstep   | extracted core     |
| accuracy, 10 samples       | <= 3 %      | 1.47 %     | ff_hot, sample 8   | accuracy   | extracted core     |
| wake-up time               | <= 1000 us  | 733 us     | ss_cold            | wake       | extracted core     |
| wake-up error              | <= 2 %      | 0.65 %     | ff_hot             | wake       | extracted core     |
| PSRR at 1 kHz, 2.4 V       | >= 45 dB    | 51.6 dB    | ff_hot             | psrr       | extracted core     |
| power-down current         | <= 1 uA     | 0.134 uA   | ff_hot             | pd         | extracted core     |
| PSRR at 100 kHz, 2.4 V     | >= 30 dB    | 32.8 dB    | ss_cold            | psrr       | extracted core     |
| whole cycle error          | <= 3 %      | 0.18 %     | tt                 | cycle      | extracted core     |
| error after wake           | <= 3 %      | 0.65 %     | ff_hot             | wake       | extracted core     |
| Gm(s) boost loop margin    | >= 45 deg   | 58.7 deg   | ss_cold            | aux        | extracted nv_gmz   |
| bias start-up time         | <= 40 us    | 2.83 us    | ss_cold            | bias       | schematic          |
| bias start-up current      | >= 0.25 uA  | 1.49 uA    | ss_cold            | bias       | schematic          |

The project's own rows print beside these in the same run, and the main ones are listed below.
The phase margin holds at high line too, where the pass device once lifted the loop gain above the
ESR zero to a plateau near 0 dB. A 2.3 pF capacitor at FB now ends that plateau near 2 MHz
(design notes, section 1.31). The Gm(s) cell's boost loop is run on the regulator's own bias
cell, also at 3.6 V and -20 C (design notes, section 1.37). The power-good margin is the settled
output at 1 mA less the output level at which pg_cmp rises in the same mismatch sample.

| Row                             | Limit        | Worst        | Where                    | Bench      | View           |
|---------------------------------|--------------|--------------|--------------------------|------------|----------------|
| phase margin at 3.6 V, -20 C    | >= 45 deg    | 56.5 deg     | ff                       | stb        | extracted core |
| Gm(s) boost loop at 3.6 V, -20 C | >= 45 deg  | 53.4 deg     | ss                       | aux        | extracted nv_gmz |
| power-good margin, mean - 3 sigma | >= 0.3 %   | 0.92 %       | ss_cold, 30 samples      | pg_margin  | extracted core |
| output noise, 10 Hz to 100 kHz  | <= 100 uVrms | 95.8 uVrms   | ff_hot                   | noise      | extracted core |
| output noise at 2.4 V, 85 C     | <= 100 uVrms | 104.6 uVrms  | ss, missed               | noise      | extracted core |
| wake peak input current         | <= 25 mA     | 19.4 mA      | ff_hot                   | wake       | extracted core |
| Gm(s) lag at 7 MHz, 2.4 V, 85 C | <= 35 deg    | 41.1 deg     | ss, missed               | gmz        | extracted nv_gmz |
| loop zero at 2.4 V, 85 C        | 150 to 260 kHz | 147.8 kHz  | ss, missed               | gmz        | extracted nv_gmz |

The three missed rows stand in signoff/pending with their reasons. The sequencer counts ten clock
cycles from pg_cmp to PG at every corner and at 2.4 V, a 1.62 V logic rail and -20 C.

The rows of the model, the logic and the flow come from the same run. They are listed below.

| Row                        | Limit       | Worst      | Where              | Bench      | View               |
|----------------------------|-------------|------------|--------------------|------------|--------------------|
| model against transistors, 1 uF and 1 ohm | <= 25 % | 6.62 % | ss_cold     | model      | model, extracted core |
| model against transistors, 4.7 uF, no ESR | <= 25 % | 2.38 % | ff_hot      | model      | model, extracted core |
| logic bench failures       | 0           | 0          | RTL                | logic      | model and RTL      |
| unknown outputs after reset| 0           | 0          | RTL and netlist    | logic      | RTL, gate netlist  |
| routing violations         | 0           | 0          | slow and fast      | flow       | routed layout      |
| setup slack, 5% derate     | >= 0 ns     | 1.24 ns    | slow and fast      | flow       | routed layout      |
| hold slack, 5% derate      | >= 0 ns     | 0.143 ns   | slow and fast      | flow       | routed layout      |

The full table of every row, with the design's own rows, is section 5 of the datasheet,
doc/datasheet.rst.

The same benches were run once at five range crossings outside the three corners (`make
crossings`). Their table is in doc/design_notes.rst.

## 3. Loop Gain With and Without Gm(s)

The plot shows the loop gain at 10 mA into 1 uF with no ESR from the tt run of the loopgain bench
in the sign-off run of section 2, with the extracted amplifier and Gm(s) cell. With the
Gm(s) cell the loop crosses 0 dB at 275 kHz with 59.6 degrees of phase margin. The same loop
without the cell, its divider alone between VOUT and FB, crosses at 206 kHz with 12.5 degrees.
The cell's zero near 200 kHz lifts the phase by about 47 degrees at crossover, as in the
reference paper's section 4.2, where the margin rose from -6.6 to 52 degrees.

![Loop gain at 10 mA](doc/loop_gain.png)

The Gm(s) cell's own transfer, from the tt run of the gmz bench in the same sign-off run on the
extracted cell, is drawn as an equivalent capacitance and its lag from an ideal capacitor.

![Gm(s) transfer](doc/gmz_response.png)

Both plots are drawn by tools/plots.py from the data files that those benches write.

## 4. Drawn Cells

The error amplifier and the Gm(s) cell are drawn by short Magic scripts in layout/ that place the
kit's device generators and join them in straight metal. Their schematics in cells/ are drawn by
hand and are the source of their netlists. Each cell has a sign-off configuration of kind analog,
signoff/nv_ea.toml and signoff/nv_gmz.toml, which requires zero DRC errors in KLayout and in
Magic, an LVS match, and one row of its own on the extracted cell at the three corners. The
table gives their size from those runs.

| Cell   | Size            | Area (signoff)  | Extracted MOS | Matching                                              |
|--------|-----------------|-----------------|---------------|-------------------------------------------------------|
| nv_ea  | 92.8 x 64.3 um  | 5,969 um2       | 93            | input pair and soft-start device, eight units each, in two cross-coupled rows with end dummies, NMOS mirror interleaved by fingers |
| nv_gmz | 348.7 x 75.0 um | 26,167 um2      | 93            | C1 as four units in common centroid inside a dummy ring, mirror units interleaved around their references |

![nv_ea layout](doc/nv_ea_layout.png)

![nv_gmz layout](doc/nv_gmz_layout.png)

The rest of the macro (pass device, divider, bias, soft-start, power-good, shifters and the
sequencer) is not drawn yet. Section 9 of the datasheet estimates the macro at 0.13 mm2 from the
device areas of those cells.

## 5. Model, Logic and Flow

model/navela_model.sv models the regulator in real variables, advanced by backward Euler at a
fixed step: the amplifier's two stages with their gm, output resistance, Miller capacitor and
direct out1 to GATE capacitance, a second stage whose current grows exponentially with its gate
as in weak inversion, the pass device as a current table, the GATE and FB capacitances, the
divider, the Gm(s) cell as K C1 s/(1 + s tau), the output capacitor with its ESR, and enough of
the bias, soft-start and power-good comparator for the sequencer to wake it. The model bench,
tools/model_bench.py, runs the block decks of model/decks and the load steps on the extracted
core at each corner. It reads the amplifier's currents from sense sources that it adds to a copy
of nv_ea, and its gm, output resistances and node capacitances from the admittances of two AC
injections, so no parameter is fitted (tools/model_params.py). It then runs the model's load
steps in Icarus and prints the undershoots into 1 uF with 1 ohm (row model_undershoot) and into
4.7 uF without ESR (row model_loop_undershoot). It writes no cache. The model's loop zero,
1/(2 pi R_top K C1), is held by its own row, model_zero.

tb/nv_seq_tb.sv is a self-checking bench around the model and rtl/nv_seq.sv. It wakes the
regulator from EN, holds PG through one low sample of pg_cmp, drops it on two, pulls EN low in
every state, re-enables with VOUT still charged and keeps pg_cmp low for 150 cycles.
tb/nv_seq_reset_tb.sv fails on any unknown sequencer output after reset, on the RTL and on the
synthesised netlist with the kit's functional cell models. tools/logic_bench.py runs both.

The OpenROAD flow reads build/seq/nv_seq.v, the netlist that the transistor decks simulate,
through SYNTH_NETLIST_FILES. It runs no synthesis of its own and keeps all 42 logic cells with
their names and sizes. The flow changes the netlist in five ways. It replaces the Yosys clock
buffer (clkbuf_2) with a clock tree of three clkbuf_8 and one clkbuf_1 dummy load. It drives the
constant input of the first EN flop from a conb_1 tie cell. It puts a clkdlybuf4s15_1 buffer at
each of the five data ports, and adds one buf_4 on an internal net during placement and one
dlygate4sd3_1 hold buffer on the reset net. Finally it places 16 tap cells and 140 fill cells.
The decks simulate the Yosys netlist without these cells, so only the flow times the routed
layout. It times the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with
a 5% derate.

## 6. Use

Navela needs the tools of the chip machine image: ngspice, xschem, Yosys, Magic, Netgen, KLayout,
Icarus Verilog, OpenROAD with the OpenROAD flow scripts under $FLOW_HOME, Python 3 with pytest,
NumPy, matplotlib and the klayout module, the SKY130 kit under $PDK_ROOT, and `signoff`, the sign-off command that judges every row of
signoff/navela.toml. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF
OPEN means that every failure is on the list in signoff/pending.

Two commands set everything up on a fresh machine.

| Command          | What it does                                                                         |
|------------------|--------------------------------------------------------------------------------------|
| `make sim`       | builds the cells, layouts and sequencer, then runs the whole regulator waking at tt   |
| `make test`      | builds everything, runs the script tests and `signoff run` on each configuration      |
| `make plots`     | redraws the plots of the README and the datasheet from single runs at tt and the layouts |
| `make flow`      | runs the sequencer through the OpenROAD flow into build/flow and prints its figures    |
| `make crossings` | runs each block's shortest bench and the wake at the five range crossings (about 30 minutes) |

The last line of `make test` counts the configurations whose verdict is SIGNOFF PASS or OPEN as
passed, and the lines before it print the open items of signoff/pending.

EN must be low while VLOGIC ramps up.

## 7. Files

The sources are laid out as follows.

| Path                  | Content                                                              |
|-----------------------|----------------------------------------------------------------------|
| cells/src/*.spice     | hand-written leaf cells that stay schematic, with the reason for each size |
| cells/*.sch, *.sym    | xschem views; nv_ea and nv_gmz drawn by hand, the others typed out by tools/schematic.py from cells/src |
| cells/navela_ldo.spice| hand-written assembly of the leaf cells                              |
| layout/*.tcl          | Magic scripts of the drawn cells nv_ea and nv_gmz                    |
| rtl/nv_seq.sv         | wake-up sequencer                                                    |
| model/navela_model.sv | real-number model of the regulator                                   |
| model/decks/          | block runs that give the model its parameters                        |
| tb/                   | SystemVerilog benches of the model and the sequencer                 |
| flow/                 | the sequencer through the stock OpenROAD flow (flow/run.sh)           |
| mk/flow.mk            | `make flow`, the flow into build/flow with its three figures          |
| mk/seq.mk             | Yosys synthesis to sky130_fd_sc_hd and conversion to kit SPICE cells |
| mk/layout.mk          | Magic runs of the layout scripts into build/layout                   |
| benches/*.sp          | ngspice benches, one per row                                         |
| benches/*.inc         | cell list and the core less its Gm(s) cell, shared by the benches   |
| signoff/              | sign-off configurations, locked limits and the pending list          |
| crossings/            | configuration of the range crossings run by `make crossings`         |
| tests/                | script tests; tests/cases holds their inputs and the planted faults  |
| doc/                  | datasheet, design review, design notes and plots                     |
