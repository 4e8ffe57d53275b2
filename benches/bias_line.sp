Navela bias line sensitivity bench
* ======================================================================
* bias_line.sp  Bias output currents against VIN from 2.4 to 3.6 V
* ======================================================================
.include build/cells/nv_bias.spice

* ----------------------------------------------------------------------
* Supply steps and enable
* ----------------------------------------------------------------------
* Drive EN_H at the supply's level, as the VIN-domain shifter does
.param t_enable = 30u
VSUPPLY  supply   0     PWL(0 0 20u 2.4 100u 2.4 101u 3.0 160u 3.0 161u 3.6)
RSUPPLY  supply   vin   10
VENABLE  enable   0     PWL(0 0 {t_enable} 0 {t_enable+50n} 2.4 100u 2.4 101u 3.0 160u 3.0 161u 3.6)
RENABLE  enable   en_h  1k
VDISABLE disable  0     PWL(0 0 20u 2.4 {t_enable} 2.4 {t_enable+50n} 0)
RDISABLE disable  enb_h 1k

* ----------------------------------------------------------------------
* Bias and its consumers
* ----------------------------------------------------------------------
XBIAS vin 0 en_h enb_h ib_ea ib_gmz ib_pg ib_ss nv_bias

VSENSE_EA  vin sink_ea  0
VSENSE_GMZ vin sink_gmz 0
VSENSE_PG  vin sink_pg  0
VSENSE_SS  vin sink_ss  0
XLOAD_EA  ib_ea  ib_ea  sink_ea  sink_ea  sky130_fd_pr__pfet_g5v0d10v5 W=5 L=2 nf=1 mult=2 m=2
XLOAD_GMZ ib_gmz ib_gmz sink_gmz sink_gmz sky130_fd_pr__pfet_g5v0d10v5 W=5 L=2 nf=1 mult=1 m=1
XLOAD_PG  ib_pg  ib_pg  sink_pg  sink_pg  sky130_fd_pr__pfet_g5v0d10v5 W=5 L=2 nf=1 mult=2 m=2
XLOAD_SS  ib_ss  ib_ss  sink_ss  sink_ss  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 nf=1 mult=8 m=8

* ----------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------
.control
set num_threads=1
option method=gear
save v(vin) i(vsense_ea) i(vsense_gmz) i(vsense_pg) i(vsense_ss)
tran 20n 220u 0 100n

* Average each output over the last 10 us of each supply level
let ea_low    = 0
let ea_mid    = 0
let ea_high   = 0
let gmz_low   = 0
let gmz_mid   = 0
let gmz_high  = 0
let pg_low    = 0
let pg_mid    = 0
let pg_high   = 0
let ss_low    = 0
let ss_mid    = 0
let ss_high   = 0
meas tran ea_low   avg i(vsense_ea)  from=90u  to=100u
meas tran ea_mid   avg i(vsense_ea)  from=150u to=160u
meas tran ea_high  avg i(vsense_ea)  from=210u to=220u
meas tran gmz_low  avg i(vsense_gmz) from=90u  to=100u
meas tran gmz_mid  avg i(vsense_gmz) from=150u to=160u
meas tran gmz_high avg i(vsense_gmz) from=210u to=220u
meas tran pg_low   avg i(vsense_pg)  from=90u  to=100u
meas tran pg_mid   avg i(vsense_pg)  from=150u to=160u
meas tran pg_high  avg i(vsense_pg)  from=210u to=220u
meas tran ss_low   avg i(vsense_ss)  from=90u  to=100u
meas tran ss_mid   avg i(vsense_ss)  from=150u to=160u
meas tran ss_high  avg i(vsense_ss)  from=210u to=220u

* Change from 2.4 to 3.6 V in percent of the 3.0 V value, per volt
let v_low  = 0
let v_high = 0
meas tran v_low  avg v(vin) from=90u  to=100u
meas tran v_high avg v(vin) from=210u to=220u
let span   = v_high - v_low

* A dead output or a failed measure reports 1000 %/V
let line_pct_per_v       = 1000
let line_gmz_pct_per_v   = 1000
let line_pg_pct_per_v    = 1000
let line_ss_pct_per_v    = 1000
let floor = 1e-8
if (span > 1) & (ea_low > floor) & (ea_mid > floor) & (ea_high > floor)
  let line_pct_per_v     = abs(ea_high - ea_low)/ea_mid*100/span
end
if (span > 1) & (gmz_low > floor) & (gmz_mid > floor) & (gmz_high > floor)
  let line_gmz_pct_per_v = abs(gmz_high - gmz_low)/gmz_mid*100/span
end
if (span > 1) & (pg_low > floor) & (pg_mid > floor) & (pg_high > floor)
  let line_pg_pct_per_v  = abs(pg_high - pg_low)/pg_mid*100/span
end
if (span > 1) & (ss_low > floor) & (ss_mid > floor) & (ss_high > floor)
  let line_ss_pct_per_v  = abs(ss_high - ss_low)/ss_mid*100/span
end
let line_worst_pct_per_v = line_pct_per_v
if line_gmz_pct_per_v > line_worst_pct_per_v
  let line_worst_pct_per_v = line_gmz_pct_per_v
end
if line_pg_pct_per_v > line_worst_pct_per_v
  let line_worst_pct_per_v = line_pg_pct_per_v
end
if line_ss_pct_per_v > line_worst_pct_per_v
  let line_worst_pct_per_v = line_ss_pct_per_v
end
let ib_ea_low_ua  = ea_low*1e6
let ib_ea_mid_ua  = ea_mid*1e6
let ib_ea_high_ua = ea_high*1e6
echo "line_pct_per_v = $&line_pct_per_v"
echo "line_worst_pct_per_v = $&line_worst_pct_per_v"
echo "ib_ea_low_ua = $&ib_ea_low_ua"
echo "ib_ea_mid_ua = $&ib_ea_mid_ua"
echo "ib_ea_high_ua = $&ib_ea_high_ua"
.endc
.end
