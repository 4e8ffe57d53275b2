* ======================================================================
* ea_block.sp  Error amplifier open-loop gain with its real load
* ======================================================================
.include build/cells/nv_ea.spice

* ----------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------
vin       vin        0  {vdd}
venable   enable_s   0  {vdd}
renable   enable_s   en_h       1k
vrelease  release_s  0  0
rrelease  release_s  ss_relb_h  1k

* ----------------------------------------------------------------------
* References
* ----------------------------------------------------------------------
* VREFH through the Thevenin resistance of nv_ref, 16 units of 128 kohm
vref_src  vref_s     0  1.2
rref_top  vref_s     vrefh      1.024meg
rref_bot  vrefh      0          1.024meg
* Soft-start node after its ramp: charged to VIN by nanoamps, about 11 pF
rss       vin        vss        10meg
css       vss        0          11p

* ----------------------------------------------------------------------
* Bias sink on IB_EA, 2 uA from a kit NMOS mirror
* ----------------------------------------------------------------------
* Fed from a fixed source, so the bias does not follow the corner supply
vbias_src bias_s     0  3.0
rbias     bias_s     bias_gate  900k
xbias_in  bias_gate  bias_gate  0  0  sky130_fd_pr__nfet_g5v0d10v5 L=8 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
xbias_out ib_ea      bias_gate  0  0  sky130_fd_pr__nfet_g5v0d10v5 L=8 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2

* ----------------------------------------------------------------------
* Amplifier, pass device at 10 mA, loop closed at DC only
* ----------------------------------------------------------------------
* The inductor holds VOUT at 1.8 V through the divider, and the 1 F
* capacitor drives the divider top from an AC source above a few Hz, so
* FB sees the divider's 40 kohm Thevenin resistance.
xea       vin 0 vrefh vss fb ib_ea en_h ss_relb_h gate nv_ea
xpass     vout gate vin vin  sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=40 nf=2
+ ad=5.8 as=11.6 pd=40.58 ps=81.16 mult=50 m=50
cgate     gate       vin        150f
rload     vout       0          180
cout      vout       esr        1u
resr      esr        0          10m
lbreak    vout       vsense     1e6
cbreak    vsense     drive      1
vdrive    drive      0          dc 0 ac 1
rtop      vsense     fb         120k
rbottom   fb         0          60k

.control
set num_threads=1
op
let vout_dc = v(vout)
if vout_dc < 1.7 or vout_dc > 1.9
  echo "ea_block: loop not settled, VOUT $&vout_dc V"
  quit 1
end
ac dec 20 1 10meg
let gain_db = db(v(gate)/v(fb))
let ea_a0_db = -1000
meas ac ea_a0_db find gain_db at=10
if ea_a0_db < -999
  echo "ea_block: no gain at 10 Hz"
  quit 1
end
echo "ea_a0_db = $&ea_a0_db"
.endc
.end
