* ======================================================================
* noise.sp  Output noise at 10 mA into 1 uF
* ======================================================================
.include benches/navela_cells.inc

* ----------------------------------------------------------------------
* Supplies and static controls
* ----------------------------------------------------------------------
* The reference source is noiseless, so the figure is the regulator's own. Give
* VIN an AC value, because .noise aborts on an input source without one.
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
* Select Sparse 1.3, because ngspice refuses .noise under KLU, and keep the
* density in V/sqrt(Hz) and the total in V
option sparse
unset sqrnoise
op
let vout_v = v(vout)
noise v(vout) vin dec 20 10 100k

* Integrated output noise, 10 Hz to 100 kHz, printed only if the output regulated
setplot noise2
let noise_uvrms = onoise_total*1e6
if abs(op1.vout_v - 1.8) > 0.054
  echo "noise: output not regulated at the operating point"
else
  print noise_uvrms
end

* Density at 10 Hz, 1 kHz and 100 kHz, points 0, 40 and 80 at 20 a decade
setplot noise1
let density_nv = onoise_spectrum*1e9
let points = length(frequency)
if points = 81
  let density_10_nv   = density_nv[0]
  let density_1k_nv   = density_nv[40]
  let density_100k_nv = density_nv[80]
  print density_10_nv density_1k_nv density_100k_nv
else
  echo "noise: $&points frequency points, expected 81"
end

* Datasheet curve
set wr_singlescale
set wr_vecnames
wrdata noise.dat density_nv
echo "noise.dat: frequency in Hz, output noise density in nV/sqrt(Hz)"
.endc
.end
