Sequencer bench
* ======================================================================
* seq.sp  Transistor sequencer timing and power-good filter
* ======================================================================
.include build/kit/sky130_fd_sc_hd.spice
.include build/seq/nv_seq.spice
.include build/cells/nv_ls.spice

* ----------------------------------------------------------------------
* Solver
* ----------------------------------------------------------------------
* The kit cells carry no junction areas, so a flop's inner nodes hold far less charge than the
* default tolerance. At steps near 0.2 us the solver then lets data through on the falling clock
* edge. Tighter tolerances and a 2 fF shunt on every node give the same sequence as a 1 ns step.
* Integrate with gear as well. Under the trapezoidal rule these nearly bare nodes ring, and at ff,
* 2.4 V, a 1.62 V logic rail and -20 C a holding flop lost its state before its clock rose, even
* at 10 ns steps.
.option cshunt=2f chgtol=1e-16 reltol=1e-4 method=gear

* ----------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------
VVIN    vin    0 {vdd}
VVLOGIC vlogic 0 {vlogic}

* ----------------------------------------------------------------------
* Clock and enable
* ----------------------------------------------------------------------
* CLK rises at 5 us and every 10 us after, and EN moves halfway between two rising edges
VCLK  clk_src 0 PULSE(0 {vlogic} 5u 20n 20n 4.98u 10u)
RCLK  clk_src clk 1k
VEN   en_src  0 PWL(0 0 22.5u 0 22.52u {vlogic} 702.5u {vlogic} 702.52u 0)
REN   en_src  en 1k

* ----------------------------------------------------------------------
* Comparator output
* ----------------------------------------------------------------------
* High 300 us after EN, one clock low in GOOD at 455 us, two clocks low at 555 and 565 us
VPGCMP pg_cmp_src 0 PWL(0 0 322.5u 0 322.6u {vlogic}
+                       452.5u {vlogic} 452.6u 0 462.5u 0 462.6u {vlogic}
+                       552.5u {vlogic} 552.6u 0 572.5u 0 572.6u {vlogic})
RPGCMP pg_cmp_src pg_cmp 10k

* ----------------------------------------------------------------------
* Sequencer and its loads
* ----------------------------------------------------------------------
XSEQ vlogic 0 clk en pg_cmp bias_en ss_rel pg nv_seq
XLS_BIAS vin 0 vlogic bias_en bias_en_vin bias_en_vin_bar nv_ls
XLS_SS   vin 0 vlogic ss_rel  ss_rel_vin  ss_rel_vin_bar  nv_ls
C_wire_bias_en         bias_en         0 20f
C_wire_ss_rel          ss_rel          0 20f
C_wire_pg              pg              0 20f
C_wire_bias_en_vin     bias_en_vin     0 0.2p
C_wire_bias_en_vin_bar bias_en_vin_bar 0 0.2p
C_wire_ss_rel_vin      ss_rel_vin      0 0.2p
C_wire_ss_rel_vin_bar  ss_rel_vin_bar  0 0.2p

.control
set num_threads=1
save v(vlogic) v(en) v(bias_en) v(ss_rel) v(pg) v(pg_cmp) v(clk)
tran 0.1u 720u 0 0.2u

let half = vecmax(v(vlogic)) / 2

* ----------------------------------------------------------------------
* Wake-up sequence
* ----------------------------------------------------------------------
let t_bias = 1
let t_ramp = 1
let t_pg = 1
meas tran t_bias trig v(en) val=$&half rise=1 targ v(bias_en) val=$&half rise=1
meas tran t_ramp trig v(en) val=$&half rise=1 targ v(ss_rel)  val=$&half rise=1
meas tran t_pg   trig v(en) val=$&half rise=1 targ v(pg)      val=$&half rise=1
let bias_us = t_bias * 1e6
let ramp_us = t_ramp * 1e6
let pg_us   = t_pg * 1e6

* ----------------------------------------------------------------------
* Clock cycles from pg_cmp to PG
* ----------------------------------------------------------------------
* Count the rising clock edges after pg_cmp rises, up to and including the one that raises PG:
* two synchroniser flops and eight filter samples make ten
let t_cmp = -1
let t_pg_rise = -1
let t_edge = -1
let t_edge_next = -1
meas tran t_cmp       when v(pg_cmp)=$&half rise=1
meas tran t_pg_rise   when v(pg)=$&half rise=1
meas tran t_edge      when v(clk)=$&half rise=1 from=$&t_cmp
meas tran t_edge_next when v(clk)=$&half rise=2 from=$&t_cmp
let pg_cycles = 0
if (t_edge > t_cmp) & (t_edge_next > t_edge) & (t_pg_rise > t_edge)
  let pg_cycles = floor((t_pg_rise - t_edge)/(t_edge_next - t_edge)) + 1
end

* ----------------------------------------------------------------------
* Power-good filter
* ----------------------------------------------------------------------
let pg_glitch_min = 0
let pg_drop_min = 10
meas tran pg_glitch_min min v(pg) from=430u to=550u
meas tran pg_drop_min   min v(pg) from=552.5u to=620u
let glitch_kept = 0
if pg_glitch_min > half
  let glitch_kept = 1
end
let pg_drop = 0
if pg_drop_min < half
  let pg_drop = 1
end

* ----------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------
* All three outputs are below a tenth of VLOGIC once their sum is. Outputs already low when EN
* falls give a negative time, which is read as a miss.
let outputs = v(bias_en) + v(ss_rel) + v(pg)
let tenth = half / 5
let off = 1
meas tran off trig v(en) val=$&half fall=last targ outputs val=$&tenth fall=last
if off < 0
  let off = 1
end
let off_us = off * 1e6

echo "bias_us = $&bias_us"
echo "ramp_us = $&ramp_us"
echo "pg_us = $&pg_us"
echo "pg_cycles = $&pg_cycles"
echo "glitch_kept = $&glitch_kept"
echo "pg_drop = $&pg_drop"
echo "off_us = $&off_us"
.endc
.end
