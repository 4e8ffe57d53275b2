* ======================================================================
* cycle.sp  Wake, load steps, power-down and warm re-enable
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
venable   en_s     0  pwl(0 0 20u 0 20.05u {vlogic} 945u {vlogic} 945.05u 0 995u 0 995.05u {vlogic})
renable   en_s     en   1k

* ----------------------------------------------------------------------
* Regulator, 2.2 uF, 1 mA with a 10 mA step
* ----------------------------------------------------------------------
xldo      vin 0 vout vref vlogic clk en pg navela_ldo
* Take the 1 mA as a resistor, so an unpowered output rests at 0 V
rload     vout     0    1.8k
istep     vout     0    pwl(0 0 745u 0 746u 9m 845u 9m 846u 0)
cout      vout     esr  2.2u
resr      esr      0    10m
cpg       pg       0    50f

.control
set num_threads=1
tran 200n 1510u 0 200n
let logic_half = v(vlogic)[0]/2
meas tran pg_at_light  find v(pg) at=725u
meas tran pg_low_step  min v(pg) from=725u to=940u
meas tran pg_at_rewake find v(pg) at=1500u
meas tran v_light  avg v(vout) from=725u  to=745u
meas tran v_heavy  avg v(vout) from=825u  to=845u
meas tran v_back   avg v(vout) from=925u  to=945u
meas tran v_rewake avg v(vout) from=1480u to=1510u
meas tran v_off    min v(vout) from=945u  to=1510u
let errors = vector(4)
let errors[0] = 100*abs(v_light-1.8)/1.8
let errors[1] = 100*abs(v_heavy-1.8)/1.8
let errors[2] = 100*abs(v_back-1.8)/1.8
let errors[3] = 100*abs(v_rewake-1.8)/1.8
let t_rewake = -1
meas tran t_rewake when v(pg)=$&logic_half rise=2
let rewake_us = (t_rewake - 995u)*1e6
echo "cycle_vout_off_v = $&v_off"
echo "cycle_rewake_us = $&rewake_us"
* Print no figure unless power-good stayed high through the steps and came back
if pg_at_light < logic_half
  echo "cycle: power-good not high before the load step"
else
  if pg_low_step < logic_half
    echo "cycle: power-good fell during the load steps"
  else
    if pg_at_rewake < logic_half
      echo "cycle: power-good not back after the re-enable"
    else
      let err_pct = vecmax(errors)
      echo "err_pct = $&err_pct"
    end
  end
end
.endc
.end
