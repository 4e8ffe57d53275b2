* ======================================================================
* psrr.sp  Supply rejection at 10 mA into 1 uF
* ======================================================================
.include benches/navela_cells.inc

* ----------------------------------------------------------------------
* Supplies and static controls
* ----------------------------------------------------------------------
vin       vin      0  {vdd} ac 1
vlogic    vlogic   0  {vlogic}
vref_src  vref_s   0  1.2
rref      vref_s   vref  1k
venable   en_s     0  {vlogic}
renable   en_s     bias_en  1k
rrelease  en_s     ss_rel   1k

* ----------------------------------------------------------------------
* Regulator at 10 mA
* ----------------------------------------------------------------------
xcore     vin 0 vout vref vlogic bias_en ss_rel pg_cmp gate navela_core
xpass     vin gate vout nv_pass
rload     vout     0    178.2
cout      vout     esr  1u
resr      esr      0    10m
cpg       pg_cmp   0    5f

.control
set num_threads=1
ac dec 20 100 10meg
let rejection = -db(v(vout))
meas ac psrr1k   find rejection at=1k
meas ac psrr100k find rejection at=100k
meas ac psrr_min min rejection from=100 to=10meg
echo "psrr1k_db = $&psrr1k"
echo "psrr100k_db = $&psrr100k"
echo "psrr_min_db = $&psrr_min"

* Datasheet curve
set wr_singlescale
set wr_vecnames
wrdata psrr.dat rejection
echo "psrr.dat: frequency in Hz, PSRR in dB"
.endc
.end
