* ======================================================================
* pass.sp  Pass device current against gate drive
* ======================================================================
vin       vin      0  {vdd}
vsg       vin      gate dc 0.3
vout_src  vout     0  dc 1.8
xpass     vin gate vout nv_pass

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vsg 0.3 1.8 0.1
wrdata pass_dc.dat i(vout_src)
alter vout_src dc=1.6
dc vsg 0.3 1.8 0.1
wrdata pass_dc_low.dat i(vout_src)
.endc
.end
