* ======================================================================
* loop_step.sp  Undershoot into 4.7 uF without ESR
* ======================================================================
* The locked load step's 1 ohm ESR sets most of its undershoot; here the
* loop alone sets it. The ESR of 1 mohm stands for none.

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
* Regulator, 4.7 uF with 1 mohm, 50 uA to 10 mA in 100 ns
* ----------------------------------------------------------------------
xcore     vin 0 vout vref vlogic bias_en ss_rel pg_cmp gate navela_core
xpass     vin gate vout nv_pass
* Take the 50 uA as a resistor, as the locked load step does
rload     vout     0    36k
istep     vout     0    pwl(0 0 20u 0 20.1u 9.95m)
cout      vout     esr  4.7u
resr      esr      0    0.001
cpg       pg_cmp   0    5f

.control
set num_threads=1
save v(vout)
tran 10n 60u 0 20n
meas tran v_early  avg v(vout) from=5u  to=10u
meas tran v_before avg v(vout) from=15u to=20u
meas tran v_min    min v(vout) from=20u to=60u
meas tran v_heavy  avg v(vout) from=55u to=60u
let undershoot = (v_before-v_min)*1000
let settled    = (v_before-v_heavy)*1000
let drift      = abs(v_before-v_early)*1000
* Print no figure unless the output regulated and stood still before the step
if abs(v_before-1.8) > 0.054
  echo "loop_step: output not regulated before the step"
else
  if drift > 0.05
    echo "loop_step: output drifts before the step"
  else
    echo "undershoot_mv = $&undershoot"
    echo "settled_mv = $&settled"
    echo "drift_mv = $&drift"
  end
end
.endc
.end
