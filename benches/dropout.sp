* ======================================================================
* dropout.sp  Dropout voltage at 10 mA, output down 1%
* ======================================================================
.include benches/navela_cells.inc

* ----------------------------------------------------------------------
* Supplies and static controls
* ----------------------------------------------------------------------
vin       vin      0  pwl(0 {vdd} 100u {vdd} 200u 2.2 2200u 1.7)
vlogic    vlogic   0  {vlogic}
vref_src  vref_s   0  1.2
rref      vref_s   vref  1k
venable   en_s     0  {vlogic}
renable   en_s     bias_en  1k
rrelease  en_s     ss_rel   1k

* ----------------------------------------------------------------------
* Regulator at 10 mA at the dropout point, input ramped down
* ----------------------------------------------------------------------
xcore     vin 0 vout vref vlogic bias_en ss_rel pg_cmp gate navela_core
xpass     vin gate vout nv_pass
rload     vout     0    178.2
cout      vout     esr  1u
resr      esr      0    10m
cpg       pg_cmp   0    5f

.control
set num_threads=1
* Lower the input slowly, 0.25 V/ms, so the capacitor draws 2.5% of the load.
* Run down to 1.7 V, below the 1% point of the strongest pass device at the
* fast corner and -20 C, which loses 1% near 1.84 V.
save v(vin) v(vout)
tran 1u 2200u 0 2u
meas tran vnom avg v(vout) from=80u to=100u
let vlimit = 0.99*vnom
let t_drop = -1
meas tran t_drop when v(vout)=$&vlimit fall=1 from=100u
echo "dropout_vnom_v = $&vnom"
if t_drop > 0
  meas tran vin_drop find v(vin) at=$&t_drop
  meas tran vout_drop find v(vout) at=$&t_drop
  let dropout = (vin_drop-vout_drop)*1000
  echo "dropout_mv = $&dropout"
else
  * Print no figure, so the row fails as unmeasured
  echo "dropout: the output stayed within 1% down to an input of 1.7 V"
end
.endc
.end
