* ======================================================================
* gmz.sp  Gm(s) cell transfer, DC current and supply current
* ======================================================================
.include build/cells/nv_gmz.spice
.include build/cells/nv_div.spice

.param vout_dc = 1.8

* ----------------------------------------------------------------------
* Supplies and enables
* ----------------------------------------------------------------------
VSUPPLY vdd 0 {vdd}
VEN_SRC en_src 0 {vdd}
VENB_SRC enb_src 0 0
REN en_src en 1k
RENB enb_src enb 1k

* Bias cell output stand-in: NMOS mirror sinking 1 uA from each IB_GMZ
IREF vdd ref_n 1u
XREF_DIODE ref_n ref_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1.5 L=8 nf=1 mult=1 m=1
XBIAS_HELD ib_held ref_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1.5 L=8 nf=1 mult=1 m=1
XBIAS_DIV ib_div ref_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1.5 L=8 nf=1 mult=1 m=1
XBIAS_OUT ib_out ref_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1.5 L=8 nf=1 mult=1 m=1

* Output drive: regulator output at 1.8 V through a small source resistance
VOUT_SRC vout_src 0 dc {vout_dc} ac 0
ROUT_SRC vout_src vout 10

* ----------------------------------------------------------------------
* Cell with FB held at 0.6 V by a measuring source
* ----------------------------------------------------------------------
VMEAS_HELD vdd vin_held dc 0 ac 0
VFB_HELD fb_held 0 dc 0.6 ac 0
XHELD vin_held 0 vout fb_held ib_held en enb nv_gmz

* ----------------------------------------------------------------------
* Cell on the divider and error amplifier gate, and the divider alone
* ----------------------------------------------------------------------
* Each divider carries the power-good comparator's two W=5 L=2 input gates at PGTAP
XDIV vdd 0 vout fb_cell ib_div en enb nv_gmz
VSENSE fb_cell fb_div 0
XDIV_DIV vout 0 pgtap_div fb_div nv_div
XEA_DIV vdd fb_div vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=7 L=4 nf=1 mult=1 m=1
XPG_DIV 0 pgtap_div 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1 mult=1 m=1

* Sense the string current at its top: ngspice joins any node named GND,
* the divider's bottom port too, to ground
VDIV_REF vout top_ref 0
XDIV_REF top_ref 0 pgtap_ref fb_ref nv_div
XEA_REF vdd fb_ref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=7 L=4 nf=1 mult=1 m=1
XPG_REF 0 pgtap_ref 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1 mult=1 m=1

* ----------------------------------------------------------------------
* Cell output admittance, FB driven with VOUT quiet
* ----------------------------------------------------------------------
VOUT_QUIET vout_quiet 0 {vout_dc}
VFB_OUT fb_out 0 dc 0.6 ac 0
XOUT vdd 0 vout_quiet fb_out ib_out en enb nv_gmz

* ----------------------------------------------------------------------
* Cell woken from rest by its enables
* ----------------------------------------------------------------------
VEN_STEP  en_step_src  0 pwl(0 0 10u 0 10.1u {vdd})
VENB_STEP enb_step_src 0 pwl(0 {vdd} 10u {vdd} 10.1u 0)
REN_STEP  en_step_src  en_step  1k
RENB_STEP enb_step_src enb_step 1k
XBIAS_STEP ib_step ref_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1.5 L=8 nf=1 mult=1 m=1
VMEAS_STEP vdd vin_step 0
VFB_STEP  fb_step 0 0.6
XSTEP vin_step 0 vout_quiet fb_step ib_step en_step enb_step nv_gmz

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let idc_na = i(vfb_held)*1e9
let iq_ua = i(vmeas_held)*1e6
* R_top = R_A + R_B of the divider alone
let rtop_kohm = (v(top_ref) - v(fb_ref))/i(vdiv_ref)/1e3
print idc_na iq_ua rtop_kohm

* I_FB/VOUT against an ideal capacitor, and the FB transfer against the divider alone
alter vout_src acmag=1
ac dec 40 1k 1g
let ceff = i(vfb_held)/v(vout)/j(2*pi*real(frequency))
let cmag_pf = abs(ceff)*1e12
let lag_deg = -180/pi*cph(ceff)
let ratio = v(fb_div)/v(fb_ref)
let ratio_deg = 180/pi*cph(ratio)
meas ac gmz_c_pf find cmag_pf at=10k
* Zero from the corner's own R_top
let fz_khz = 1/(2*pi*op1.rtop_kohm*1e3*gmz_c_pf*1e-12)/1e3
let half_power = gmz_c_pf/sqrt(2)
meas ac pole_hz when cmag_pf=$&half_power fall=1
let gmz_pole_mhz = pole_hz/1e6
meas ac gmz_phase_7m_deg find lag_deg at=7meg
meas ac mag_7m find cmag_pf at=7meg
let gmz_mag_7m_db = 20*log10(mag_7m/gmz_c_pf)
meas ac peak_pf max cmag_pf from=10k to=100meg
let gmz_peak_db = 20*log10(peak_pf/gmz_c_pf)
meas ac fz_div_hz when ratio_deg=45 rise=1
let fz_div_khz = fz_div_hz/1e3
meas ac ratio_7m_deg find ratio_deg at=7meg
let fb_lag_7m_deg = 180/pi*atan(2*pi*7meg*op1.rtop_kohm*1e3*gmz_c_pf*1e-12) - ratio_7m_deg
print gmz_c_pf fz_khz gmz_pole_mhz gmz_phase_7m_deg gmz_mag_7m_db gmz_peak_db fz_div_khz fb_lag_7m_deg
wrdata gmz_response.dat cmag_pf lag_deg
echo "gmz_response.dat: frequency in Hz, magnitude of I_FB/(s VOUT) in pF, lag from an ideal capacitor in degrees"

* FB current from a ripple on the cell's VIN pin against an equal VOUT ripple
let ifb_from_vout = i(vfb_held)/v(vout)
set vout_run = $curplot
alter vout_src acmag=0
alter vmeas_held acmag=1
ac dec 40 1k 1g
let vin_ratio_db = 20*log10(abs(i(vfb_held)/v(vin_held))/abs({$vout_run}.ifb_from_vout))
meas ac gmz_vin_db max vin_ratio_db from=1k to=1meg
meas ac gmz_vin_1k_db find vin_ratio_db at=1k
meas ac gmz_vin_100k_db find vin_ratio_db at=100k
print gmz_vin_db gmz_vin_1k_db gmz_vin_100k_db
alter vmeas_held acmag=0

* Cell output capacitance at FB
alter vout_src acmag=0
alter vfb_out acmag=1
ac dec 20 1meg 100meg
let cout_ff = -imag(i(vfb_out))/(2*pi*real(frequency))*1e15
let gout_us = -real(i(vfb_out))*1e6
meas ac cout_30m_ff find cout_ff at=30meg
meas ac gout_min_us min gout_us
print cout_30m_ff gout_min_us

* FB current against VOUT over the soft-start range
alter vfb_out acmag=0
dc vout_src 0 1.9 0.02
let ifb_na = i(vsense)*1e9
let ifb_abs = abs(ifb_na)
meas dc ifb_max_na max ifb_abs
meas dc ifb_at_0v6_na find ifb_na at=0.6
meas dc ifb_at_1v2_na find ifb_na at=1.2
* Highest VOUT at which more than 80 nA flows, 0 if none
let over_limit = ifb_abs gt 80
let vout_quiet_v = vecmax(v(vout)*over_limit)
print ifb_max_na ifb_at_0v6_na ifb_at_1v2_na vout_quiet_v

* Start from rest: supply current within 10% of its settled value. Take the last time it stands
* outside, because a spike 2 us after enable crosses 90% long before the cell has settled.
* Integrate with gear, because under the trapezoidal rule the current rang by 10% from step to
* step for the rest of the run at ff_hot.
option method=gear
tran 0.1u 200u
let istep_ua = i(vmeas_step)*1e6
meas tran istep_final avg istep_ua from=190u to=200u
let outside = abs(istep_ua - istep_final) gt 0.1*abs(istep_final)
let t_outside = vecmax(time*outside)
let gmz_start_us = 1000
if (t_outside > 10u) & (t_outside < 189u)
  let gmz_start_us = (t_outside - 10u)*1e6
end
echo "gmz_start_us = $&gmz_start_us"
.endc
.end
