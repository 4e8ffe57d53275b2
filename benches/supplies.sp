* ======================================================================
* supplies.sp  Absent logic rail and absent input rail
* ======================================================================
.include benches/navela_cells.inc

* Tighten charge tolerance, shunt every node and integrate with gear, because the kit flops
* lose state at 0.2 us steps and ring under the trapezoidal rule (see benches/seq.sp)
.option cshunt=2f chgtol=1e-16 reltol=1e-4 method=gear

* ----------------------------------------------------------------------
* Common reference and clock
* ----------------------------------------------------------------------
vref_src  vref_s   0  1.2
rref      vref_s   vref  1k
vlogic    vlogic_s 0  {vlogic}
vinput    vin_s    0  {vdd}

* ----------------------------------------------------------------------
* Case A, input up and logic rail held at 0 V
* ----------------------------------------------------------------------
rlogic_a  0        vlogic_a  1k
xldo_a    vin_s 0 vout_a vref vlogic_a clk_a en_a pg_a navela_ldo
rclock_a  clk_a    0    1k
renable_a en_a     0    1k
cout_a    vout_a   esr_a  1u
resr_a    esr_a    0    10m
rload_a   vout_a   0    18k

* ----------------------------------------------------------------------
* Case B, logic rail up, enabled, input held at 0 V
* ----------------------------------------------------------------------
rinput_b  0        vin_b    10
vclock    clk_s    0  pulse(0 {vlogic} 3u 20n 20n 4.98u 10u)
rclock_b  clk_s    clk_b  1k
venable   en_s     0  pwl(0 0 20u 0 20.05u {vlogic})
renable_b en_s     en_b   1k
xldo_b    vin_b 0 vout_b vref vlogic_s clk_b en_b pg_b navela_ldo
cout_b    vout_b   esr_b  1u
resr_b    esr_b    0    10m
rload_b   vout_b   0    18k
cpg_b     pg_b     0    50f

.control
set num_threads=1
tran 200n 150u 0 200n
meas tran vout_a_max max v(vout_a) from=10u to=150u
meas tran iin_a avg i(vinput) from=120u to=150u
meas tran pgcmp_b_max max v(xldo_b.pg_cmp) from=10u to=150u
meas tran pg_b_max max v(pg_b) from=10u to=150u
let sup_vout = vout_a_max*1000
let sup_pgcmp = pgcmp_b_max*1000
let sup_pg = pg_b_max*1000
let sup_iin = -iin_a*1e6
echo "sup_vout_mv = $&sup_vout"
echo "sup_iin_ua = $&sup_iin"
echo "sup_pgcmp_mv = $&sup_pgcmp"
echo "sup_pg_mv = $&sup_pg"
.endc
.end
