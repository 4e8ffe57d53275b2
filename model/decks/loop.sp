* ======================================================================
* loop.sp  Error amplifier, divider and Gm(s) cell in place at 10 mA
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
* Regulator at 10 mA, sensed output opened above DC
* ----------------------------------------------------------------------
* The inductor closes the loop at DC only. vdrive moves the sensed output
* for the amplifier's transfer; iout1 and igate inject into out1 and GATE
* for the amplifier's admittance matrix.
xcore     vin 0 vsense vref vlogic bias_en ss_rel pg gate model_core
xpass     vin gate vout nv_pass
rload     vout     0    180
cout      vout     esr  1u
resr      esr      0    10m
cpg       pg       0    5f
lbreak    vout     vsense   1e6
cbreak    vsense   drive    1
vdrive    drive    0    dc 0 ac 1
* Reach out1 inside the amplifier by its flattened name
iout1     0        xcore.xea.out1  dc 0 ac 0
igate     vin      gate dc 0 ac 0

* ----------------------------------------------------------------------
* Miller capacitor and zero resistor as drawn, alone
* ----------------------------------------------------------------------
xcc_test  cc_test  0  sky130_fd_pr__cap_mim_m3_1 W={cc_w} L={cc_l} MF=1
vcc_test  cc_test  0  dc 0 ac 1
xrz_test  rz_test  0  0 sky130_fd_pr__res_high_po_0p35 L={rz_l} mult=1
vrz_test  rz_test  0  dc 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vout_v   = v(vsense)
let gate_v   = v(gate)
let out1_v   = v(xcore.xea.out1)
let fb_v     = v(xcore.fb)
let idiv_a   = v.xcore.vdiv_sense#branch
let rz_ohm   = 1/abs(i(vrz_test))
let itail_a  = v.xcore.xea.vtail_probe#branch
let istage_a = v.xcore.xea.vstage_probe#branch
echo "vout_v = $&vout_v"
echo "gate_v = $&gate_v"
echo "out1_v = $&out1_v"
echo "fb_v = $&fb_v"
echo "idiv_a = $&idiv_a"
echo "rz_ohm = $&rz_ohm"
echo "itail_a = $&itail_a"
echo "istage_a = $&istage_a"

ac dec 10 10 1g
wrdata loop_ac.dat v(xcore.fb) v(xcore.xea.out1) v(gate) v(vsense) v.xcore.vgmz_sense#branch i(vcc_test)

alter vdrive acmag=0
alter iout1 acmag=1
ac dec 10 10 1g
wrdata out1_ac.dat v(xcore.xea.out1) v(gate)

alter iout1 acmag=0
alter igate acmag=1
ac dec 10 10 1g
wrdata gate_ac.dat v(xcore.xea.out1) v(gate)
.endc
.end
