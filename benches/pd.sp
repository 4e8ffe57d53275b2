* ======================================================================
* pd.sp  Input current with the regulator disabled
* ======================================================================
.include benches/navela_cells.inc

* Tighten charge tolerance, shunt every node and integrate with gear, because the kit flops
* lose state at 0.2 us steps and ring under the trapezoidal rule (see benches/seq.sp)
.option cshunt=2f chgtol=1e-16 reltol=1e-4 method=gear

* ----------------------------------------------------------------------
* Supplies, reference, clock and enable held low
* ----------------------------------------------------------------------
vin       vin      0  {vdd}
vlogic    vlogic   0  {vlogic}
vref_src  vref_s   0  1.2
rref      vref_s   vref  1k
vclock    clk_s    0  pulse(0 {vlogic} 3u 20n 20n 4.98u 10u)
rclock    clk_s    clk  1k
venable   en_s     0  0
renable   en_s     en   1k

* ----------------------------------------------------------------------
* Regulator, disabled
* ----------------------------------------------------------------------
xldo      vin 0 vout vref vlogic clk en pg navela_ldo
rload     vout     0    1.8k
cout      vout     esr  1u
resr      esr      0    10m
cpg       pg       0    50f

.control
set num_threads=1
tran 200n 100u 0 200n
meas tran iin avg i(vin) from=60u to=100u
meas tran vout_max max v(vout) from=60u to=100u
let ipd = -iin*1e6
let pd_vout = vout_max*1000
echo "ipd_ua = $&ipd"
echo "pd_vout_mv = $&pd_vout"
.endc
.end
