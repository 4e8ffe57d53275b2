* ======================================================================
* slew.sp  Second stage current with the amplifier overdriven
* ======================================================================

* ----------------------------------------------------------------------
* Supplies and static controls
* ----------------------------------------------------------------------
vin       vin      0  {vdd}
vlogic    vlogic   0  {vlogic}
vref_src  vref_s   0  1.2
rref      vref_s   vref     1k
venable   en_s     0  {vlogic}
renable   en_s     bias_en  1k
rrelease  en_s     ss_rel   1k

* ----------------------------------------------------------------------
* Output forced, GATE held at its 10 mA level
* ----------------------------------------------------------------------
vsense    vsense   0  dc 1.8
xcore     vin 0 vsense vref vlogic bias_en ss_rel pg gate model_core
vhold     gate     0  dc {gate_v}
cpg       pg       0  5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Sweep in 9 points: each takes a gmin stepping of about 0.5 s
dc vsense 1.65 1.85 0.025
* Hold current and the second stage device current
wrdata slew_dc.dat i(vhold) v.xcore.xea.vstage_probe#branch
.endc
.end
