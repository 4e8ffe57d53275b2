* ======================================================================
* gmz_block.sp  Loop zero of the Gm(s) cell on its divider
* ======================================================================
.include build/cells/nv_gmz.spice

.param vout_dc = 1.8

* ----------------------------------------------------------------------
* Supplies, enables and bias
* ----------------------------------------------------------------------
VSUPPLY  vdd     0 {vdd}
VEN_SRC  en_src  0 {vdd}
VENB_SRC enb_src 0 0
REN      en_src  en  1k
RENB     enb_src enb 1k

* Bias cell output stand-in: NMOS mirror sinking 1 uA from IB_GMZ
IREF       vdd   ref_n 1u
XREF_DIODE ref_n ref_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1.5 L=8 nf=1 mult=1 m=1
XBIAS      ib    ref_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1.5 L=8 nf=1 mult=1 m=1

* Regulator output at 1.8 V through a small source resistance
VOUT_SRC vout_src 0 dc {vout_dc} ac 1
ROUT_SRC vout_src vout 10

* ----------------------------------------------------------------------
* Cell on the divider and error amplifier gate, and the divider alone
* ----------------------------------------------------------------------
XGMZ    vdd 0 vout fb ib en enb nv_gmz
XTOP_A  vout top     0 sky130_fd_pr__res_high_po_0p35 L=49.3 mult=1 m=1
XTOP_B  top  fb      0 sky130_fd_pr__res_high_po_0p35 L=49.3 mult=1 m=1
XBOT    fb   0       0 sky130_fd_pr__res_high_po_0p35 L=49.3 mult=1 m=1
XEA     vdd  fb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=7 L=4 nf=1 mult=1 m=1

XTOP_REF_A vout    top_ref 0 sky130_fd_pr__res_high_po_0p35 L=49.3 mult=1 m=1
XTOP_REF_B top_ref fb_ref  0 sky130_fd_pr__res_high_po_0p35 L=49.3 mult=1 m=1
XBOT_REF   fb_ref  0       0 sky130_fd_pr__res_high_po_0p35 L=49.3 mult=1 m=1
XEA_REF    vdd fb_ref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=7 L=4 nf=1 mult=1 m=1

.control
set num_threads=1
* The cell adds s R_top K C1 to the divider's transfer: its zero is where
* the ratio of the two FB nodes leads by 45 degrees
ac dec 40 1k 100meg
let ratio_deg = 180/pi*cph(v(fb)/v(fb_ref))
let fz_hz = 0
meas ac fz_hz when ratio_deg=45 rise=1
let fz_khz = fz_hz/1e3
print fz_khz
.endc
.end
