* ======================================================================
* loadstep.sp  Undershoot for a 50 uA to 10 mA load step
* ======================================================================
.include benches/navela_cells.inc

* ----------------------------------------------------------------------
* Supplies and static controls
* ----------------------------------------------------------------------
vin       vin      0  {vdd}
vlogic    vlogic   0  {vlogic}
vref_src  vref_s   0  1.2
rref      vref_s   vref  1k
venable   en_s     0  {vlogic}
renable   en_s     bias_en  1k
rrelease  en_s     ss_rel   1k

* ----------------------------------------------------------------------
* Regulator, 1 uF with 1 ohm, stepped load
* ----------------------------------------------------------------------
xcore     vin 0 vout vref vlogic bias_en ss_rel pg_cmp gate navela_core
xpass     vin gate vout nv_pass
* Take the 50 uA as a resistor, so no operating point drives an idle output below ground
rload     vout     0    36k
istep     vout     0    pwl(0 0 50u 0 50.1u 9.95m 90u 9.95m 90.1u 0)
cout      vout     esr  1u
resr      esr      0    1
cpg       pg_cmp   0    5f

.control
set num_threads=1
* Keep every node, and add the step source's current for the datasheet curve
save all @istep[current]
* Run to 240 us, where the slow return to the light-load level after the release comes within
* 0.1 mV at ff_hot (about 40 us time constant); the steps before 130 us are those of a 130 us run
tran 10n 240u 0 20n
meas tran v_before avg v(vout) from=40u  to=50u
meas tran v_min    min v(vout) from=50u  to=90u
meas tran v_max    max v(vout) from=90u  to=240u
meas tran v_light  avg v(vout) from=230u to=240u
let undershoot   = (v_before-v_min)*1000
let overshoot    = (v_max-v_light)*1000
let settle_error = (v_light-v_before)*1000
* Print no figure unless the output regulated before the step
if abs(v_before-1.8) > 0.054
  echo "loadstep: output not regulated before the step"
else
  echo "undershoot_mv = $&undershoot"
  echo "settle_error_mv = $&settle_error"
  * Take the overshoot against the settled light-load level only, so a slow tail cannot pose as one
  if abs(settle_error) > 0.1
    echo "loadstep: output not within 0.1 mV of its light-load level by 240 us"
  else
    echo "overshoot_mv = $&overshoot"
  end
end

* Datasheet curve from 40 to 130 us
set wr_singlescale
set wr_vecnames
* Load current, rload plus the step source
let iload_ma = (v(vout)/36k + @istep[current])*1000
let cut-tstart = 40u
let cut-tstop  = 130u
cutout v(vout) iload_ma
wrdata loadstep.dat v(vout) iload_ma
echo "loadstep.dat: time in s, VOUT in V, load current in mA"
.endc
.end
