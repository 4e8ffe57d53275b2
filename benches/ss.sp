Navela soft-start bench
* ======================================================================
* ss.sp  Soft-start tracking and ramp
* ======================================================================
.include build/cells/nv_bias.spice
.include build/cells/nv_ss.spice

* ----------------------------------------------------------------------
* Supply, enable and release
* ----------------------------------------------------------------------
.param t_enable  = 30u
.param t_release = 150u
VSUPPLY  supply   0      PWL(0 0 20u {vdd})
RSUPPLY  supply   vin    10
VENABLE  enable   0      PWL(0 0 {t_enable} 0 {t_enable+50n} {vdd})
RENABLE  enable   en_h   1k
VDISABLE disable  0      PWL(0 0 20u {vdd} {t_enable} {vdd} {t_enable+50n} 0)
RDISABLE disable  enb_h  1k
VRELEASE release  0      PWL(0 0 {t_release} 0 {t_release+50n} {vdd})
RRELEASE release  rel_h  1k
VHOLD    hold     0      PWL(0 0 20u {vdd} {t_release} {vdd} {t_release+50n} 0)
RHOLD    hold     relb_h 1k

* ----------------------------------------------------------------------
* Feedback node, divider Thevenin source
* ----------------------------------------------------------------------
VFB      fb_src   0      0.4
RFB      fb_src   fb     33k

* ----------------------------------------------------------------------
* Reference and pass gate
* ----------------------------------------------------------------------
* GATE stands at VIN until release and then 1.5 V below it, as when the
* pass carries the ramp current, through the second stage's 47 kohm load
VREF     vref_src 0      1.2
RREF     vref_src vref   1k
VGATE    gate_src 0      PWL(0 {vdd} {t_release} {vdd} {t_release+1u} {vdd-1.5})
RGATE    gate_src gate   47k

* ----------------------------------------------------------------------
* Bias, its other consumers, soft-start
* ----------------------------------------------------------------------
XBIAS    vin 0 en_h enb_h ib_ea ib_gmz ib_pg ib_ss nv_bias
XLOAD_EA  ib_ea  ib_ea  vin vin sky130_fd_pr__pfet_g5v0d10v5 W=5 L=2 nf=1 mult=2 m=2
XLOAD_GMZ ib_gmz ib_gmz vin vin sky130_fd_pr__pfet_g5v0d10v5 W=5 L=2 nf=1 mult=1 m=1
XLOAD_PG  ib_pg  ib_pg  vin vin sky130_fd_pr__pfet_g5v0d10v5 W=5 L=2 nf=1 mult=2 m=2
XSS      vin 0 ib_ss vref en_h rel_h relb_h fb vss gate nv_ss

* ----------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------
.control
set num_threads=1
option method=gear
save v(vss) v(fb) v(rel_h)
tran 100n 3m 0 1u

let v_track = 0
let v_fb    = 0
let t_rel   = -1
let v_start = 0
let v_top   = 0
let track = v(vss) - v(fb)
meas tran v_track avg track   from=130u to=149u
meas tran v_fb    avg v(fb)     from=130u to=149u
meas tran t_rel   when v(rel_h)=1 rise=1
meas tran v_start find v(vss) at=150u
meas tran v_top   find v(vss) at=2.99m

let v_goal = v_start + 0.6
let t_goal = -1
meas tran t_goal  when v(vss)=v_goal rise=1 from=150u

let ss_ramp_us = 10000
if (t_rel > 0) & (t_goal > t_rel)
  let ss_ramp_us = (t_goal - t_rel)*1e6
end
let ss_track_mv = abs(v_track)*1e3
let ss_fb_mv    = abs(v_fb - 0.4)*1e3
let ss_top_v    = v_top
echo "ss_track_mv = $&ss_track_mv"
echo "ss_fb_mv = $&ss_fb_mv"
echo "ss_ramp_us = $&ss_ramp_us"
echo "ss_top_v = $&ss_top_v"
.endc
.end
