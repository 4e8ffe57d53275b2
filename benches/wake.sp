* ======================================================================
* wake.sp  Enable to power-good, then regulation at 1 and 10 mA
* ======================================================================
.include benches/navela_cells.inc

* Tighten charge tolerance, shunt every node and integrate with gear, because the kit flops
* lose state at 0.2 us steps and ring under the trapezoidal rule (see benches/seq.sp)
.option cshunt=2f chgtol=1e-16 reltol=1e-4 method=gear

* ----------------------------------------------------------------------
* Supplies, reference, clock and enable
* ----------------------------------------------------------------------
vin       vin      0  {vdd}
vlogic    vlogic   0  {vlogic}
vref_src  vref_s   0  1.2
rref      vref_s   vref  1k
vclock    clk_s    0  pulse(0 {vlogic} 3u 20n 20n 4.98u 10u)
rclock    clk_s    clk  1k
venable   en_s     0  pulse(0 {vlogic} 20u 50n 50n 10 20)
renable   en_s     en   1k

* ----------------------------------------------------------------------
* Regulator, 2.2 uF and 1 mA, then 10 mA
* ----------------------------------------------------------------------
xldo      vin 0 vout vref vlogic clk en pg navela_ldo
* Take the 1 mA as a resistor, so an unpowered output rests at 0 V
rload     vout     0    1.8k
istep     vout     0    pwl(0 0 1050u 0 1051u 9m)
cout      vout     esr  2.2u
resr      esr      0    10m
cpg       pg       0    50f

.control
set num_threads=1
tran 200n 1200u 0 200n
let logic_half = v(vlogic)[0]/2
meas tran t_en when v(en)=$&logic_half rise=1
meas tran t_pg when v(pg)=$&logic_half rise=1
meas tran t_release when v(xldo.ss_rel)=$&logic_half rise=1
meas tran t_vout98 when v(vout)=1.764 rise=1
meas tran t_cmp when v(xldo.pg_cmp)=$&logic_half rise=1
let wake = (t_pg-t_en)*1e6
* Rising clock edges from the last pg_cmp rise to PG, ten when the flops count true
let t_cmp_last = -1
let t_edge = -1
let t_edge_next = -1
meas tran t_cmp_last  when v(xldo.pg_cmp)=$&logic_half rise=last to=$&t_pg
meas tran t_edge      when v(clk)=$&logic_half rise=1 from=$&t_cmp_last
meas tran t_edge_next when v(clk)=$&logic_half rise=2 from=$&t_cmp_last
let pg_cycles = 0
if (t_edge > t_cmp_last) & (t_edge_next > t_edge) & (t_pg > t_edge)
  let pg_cycles = floor((t_pg - t_edge)/(t_edge_next - t_edge)) + 1
end
let error = 100*abs(v(vout)-1.8)/1.8
meas tran wake_err max error from=$&t_pg to=1050u
meas tran v_light avg v(vout) from=1000u to=1050u
meas tran v_heavy avg v(vout) from=1150u to=1200u
meas tran inrush max i(vin) from=0 to=$&t_pg
meas tran inrush_low min i(vin) from=0 to=$&t_pg
let error_light = 100*abs(v_light-1.8)/1.8
let error_heavy = 100*abs(v_heavy-1.8)/1.8
let reg_err = error_light
if error_heavy > reg_err
  let reg_err = error_heavy
end
let inrush_ma = -inrush_low*1000
let release_us = (t_release-t_en)*1e6
let ramp_us = (t_vout98-t_release)*1e6
let cmp_us = (t_cmp-t_en)*1e6
echo "wake_us = $&wake"
echo "release_us = $&release_us"
echo "ramp_us = $&ramp_us"
echo "cmp_us = $&cmp_us"
echo "pg_cycles = $&pg_cycles"
echo "wake_err_pct = $&wake_err"
echo "reg_err_pct = $&reg_err"
echo "inrush_ma = $&inrush_ma"

* Datasheet curves, resampled to 1 us to keep the file small
set wr_singlescale
set wr_vecnames
let lin-tstart = 0
let lin-tstop  = 1200u
let lin-tstep  = 1u
linearize v(en) v(xldo.bias_en) v(xldo.ss_rel) v(xldo.pg_cmp) v(pg) v(vout)
wrdata wake.dat v(en) v(xldo.bias_en) v(xldo.ss_rel) v(xldo.pg_cmp) v(pg) v(vout)
echo "wake.dat: time in s, then EN, bias_en, ss_rel, pg_cmp, PG and VOUT in V at 1 us steps"
.endc
.end
