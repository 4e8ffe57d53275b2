* ======================================================================
* pg_margin.sp  Settled output against the power-good trip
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
* Regulator at the wake load, 1 mA
* ----------------------------------------------------------------------
xcore     vin 0 vout vref vlogic bias_en ss_rel pg_cmp gate navela_core
xpass     vin gate vout nv_pass
rload     vout     0    1.8k
cout      vout     esr  2.2u
resr      esr      0    10m
cpg       pg_cmp   0    5f

* Output forcing source, disconnected through 1 Tohm until the ramp
vforce    force    0    pwl(0 1.735 20u 1.735 40u 1.75 540u 1.775 560u 1.785)
rforce    force    vout 1e12

.control
set num_threads=1

* Settled output of this sample
op
let vout_settled = v(vout)
echo "pg_vout_v = $&vout_settled"
* Carry the settled level into the sweep's plot as a string
set settled = "$&vout_settled"

* Ramp the output of the same sample from below the falling trip upwards, through the trip
* window at 0.05 mV/us, so the comparator keeps its state and the rising trip is found. The
* comparator's delay reads the trip about 0.4 mV high, the safe side. A DC sweep costs a gmin
* stepping run at every point, ten times the time of this ramp.
alter rforce = 1m
tran 1u 560u 0 1u
let half = v(vlogic)/2
let above = v(pg_cmp) gt half
if vecmin(above) > 0
  echo "pg_margin: pg_cmp high from the start of the sweep"
  quit 1
end
if vecmax(above) < 1
  echo "pg_margin: pg_cmp never rose below 1.785 V"
  quit 1
end
meas tran t_trip when v(pg_cmp)=half rise=1
meas tran vtrip find v(vout) at=t_trip
let margin = 100*($settled - vtrip)/1.8
echo "pg_trip_v = $&vtrip"
echo "margin_pct = $&margin"
.endc
.end
