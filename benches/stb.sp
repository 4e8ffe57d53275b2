* ======================================================================
* stb.sp  Loop gain at GATE over load, capacitor and ESR
* ======================================================================
.include benches/navela_cells.inc

* ----------------------------------------------------------------------
* Supplies and static controls
* ----------------------------------------------------------------------
vin       vin      0  {vdd}
vlogic    vlogic   0  {vlogic}
vref_src  vref_s   0  1.2
venable   en_s     0  {vlogic}

* ----------------------------------------------------------------------
* Voltage injection copy
* ----------------------------------------------------------------------
* Give each copy its own source resistors, because a shared VREF node couples the copies
rref_v    vref_s   vref_v     1k
renable_v en_s     bias_en_v  1k
rrelease_v en_s    ss_rel_v   1k
xcore_v   vin 0 vout_v vref_v vlogic bias_en_v ss_rel_v pg_v gate_ea_v navela_core
vinject   gate_v   gate_ea_v  dc 0 ac 1
xpass_v   vin gate_v vout_v nv_pass
rload_v   vout_v   0  180
cout_v    vout_v   esr_v  1u
resr_v    esr_v    0  1
cpg_v     pg_v     0  5f

* ----------------------------------------------------------------------
* Current injection copy
* ----------------------------------------------------------------------
rref_i    vref_s   vref_i     1k
renable_i en_s     bias_en_i  1k
rrelease_i en_s    ss_rel_i   1k
xcore_i   vin 0 vout_i vref_i vlogic bias_en_i ss_rel_i pg_i gate_ea_i navela_core
vprobe    gate_i   gate_ea_i  dc 0 ac 0
iinject   0        gate_i     dc 0 ac 1
xpass_i   vin gate_i vout_i nv_pass
rload_i   vout_i   0  180
cout_i    vout_i   esr_i  1u
resr_i    esr_i    0  1
cpg_i     pg_i     0  5f

.control
set num_threads=1
* ESR of 0 ohm is simulated as 1 mohm
let pm_worst = 1000
let case     = 0
let case_worst = -1
let ugf_worst  = 0
let lf_worst   = 0
let plateau_worst = -1000
let risky_worst   = -1000
* Loads of 50 uA, 300 uA, 1 mA, 3 mA and 10 mA at 1.8 V
foreach rl 36000 6000 1800 600 180
  foreach cl 1u 4.7u
    foreach rs 1m 0.3 1
      alter rload_v = $rl
      alter rload_i = $rl
      alter cout_v  = $cl
      alter cout_i  = $cl
      alter resr_v  = $rs
      alter resr_i  = $rs
      ac dec 10 10 100meg
      let tv  = -v(gate_ea_v)/v(gate_v)
      let iy  = -i(vprobe)
      let ti  = -iy/(1+iy)
      let t   = (tv*ti-1)/(tv+ti+2)
      let tdb = db(t)
      let tph = cph(t)*180/pi
      let n   = length(tdb)
      let k   = 0
      let pm_case = 1000
      let f_case  = 0
      while k < n-1
        if tdb[k] >= 0 and tdb[k+1] < 0
          let pm_here = 180+tph[k]+(tph[k+1]-tph[k])*tdb[k]/(tdb[k]-tdb[k+1])
          if pm_here < pm_case
            let pm_case = pm_here
            let f_case  = frequency[k]
          end
        end
        let k = k+1
      end
      if pm_case < pm_worst
        let pm_worst   = pm_case
        let case_worst = case
        let ugf_worst  = real(f_case)/1e6
      end
      * Largest loop gain from 1 to 10 MHz, the plateau above the ESR zero, and the largest
      * gain above 100 kHz where the phase margin would be under 45 degrees. Masks rather
      * than meas, so that no per-case value prints as a figure.
      let band = (real(frequency) ge 1meg) * (real(frequency) le 10meg)
      let plateau_case = vecmax(tdb*band - 1000*(1-band))
      let risky = ((180+tph) lt 45) * (real(frequency) gt 100k)
      let risky_case = vecmax(tdb*risky - 1000*(1-risky))
      if plateau_case > plateau_worst
        let plateau_worst = plateau_case
      end
      if risky_case > risky_worst
        let risky_worst = risky_case
      end
      if abs(tph[0]) > abs(lf_worst)
        let lf_worst = tph[0]
      end
      echo "case $&case load $rl cap $cl esr $rs pm $&pm_case plateau $&plateau_case risky $&risky_case"
      let case = case+1
      destroy
    end
  end
end
if case_worst < 0
  echo "stb: no 0 dB crossing found"
  quit 1
end
echo "pm_deg = $&pm_worst"
echo "pm_case = $&case_worst"
echo "plateau_db = $&plateau_worst"
echo "gain_under_45_db = $&risky_worst"
echo "ugf_mhz = $&ugf_worst"
echo "lf_phase_deg = $&lf_worst"
.endc
.end
