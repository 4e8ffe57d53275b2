* ======================================================================
* aux.sp  Gm(s) boost loop gain by bidirectional injection
* ======================================================================
.include build/cells/nv_gmz.spice
.include build/cells/nv_div.spice
.include build/cells/nv_bias.spice
.include build/cells/nv_ls.spice

.param vout_dc = 1.8

* ----------------------------------------------------------------------
* Supplies and enable
* ----------------------------------------------------------------------
VSUPPLY  vdd      0  {vdd}
VLOGIC   vlogic   0  {vlogic}
VENABLE  en_src   0  {vlogic}
RENABLE  en_src   bias_en 1k

* ----------------------------------------------------------------------
* Bias as navela_core wires it
* ----------------------------------------------------------------------
* The cell's bias current follows the beta multiplier's resistors and
* process, so no ideal source may stand in for it here
XLS_BIAS vdd 0 vlogic bias_en en enb nv_ls
XBIAS    vdd 0 en enb ib_ea ib_bias ib_pg ib_ss nv_bias
VBIAS_SENSE ib ib_bias 0

* Other bias outputs into their consumers' diodes and mirror gates
XEA_DIODE  ib_ea ib_ea vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=5 L=4 nf=1 mult=1 m=1
XEA_TAIL   vdd   ib_ea vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=5 L=4 nf=1 mult=3 m=3
XPG_DIODE  ib_pg ib_pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=5 L=2 nf=1 mult=2 m=2
XPG_MIRROR vdd   ib_pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=5 L=2 nf=1 mult=1 m=1
XSS_DIODE  ib_ss ib_ss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 nf=1 mult=8 m=8
XSS_MIRROR vdd   ib_ss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 nf=1 mult=1 m=1

* ----------------------------------------------------------------------
* Cell on the divider and error amplifier gate
* ----------------------------------------------------------------------
VOUT_SRC vout_src 0 {vout_dc}
ROUT_SRC vout_src vout 10
XGMZ vdd 0 vout fb ib en enb nv_gmz
XDIV vout 0 pgtap fb nv_div
XEA vdd fb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=7 L=4 nf=1 mult=1 m=1
* Power-good comparator's two W=5 L=2 input gates
XPG 0 pgtap 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1 mult=1 m=1

* ----------------------------------------------------------------------
* Loop probe
* ----------------------------------------------------------------------
* The probe source sits across the cell's 2 kohm split resistor, so in the
* voltage run it also drives that resistor. A copy of the resistor on an
* equal source gives that current, and it is taken off the probe current.
VPROBE xgmz.cascode_gate xgmz.gain dc 0 ac 0
IPROBE 0 xgmz.gain dc 0 ac 0
VCOPY copy_top 0 dc 0 ac 0
XCOPY copy_top 0 0 sky130_fd_pr__res_high_po_0p35 L=1 mult=1 m=1

.control
set num_threads=1
* Tian's formula, as in "Striving for small-signal stability" (M. Tian et al.)
foreach level 0 0.9 1.8 1.9
  alter vout_src dc = $level
  op
  let ib_gmz_ua = i(vbias_sense)*1e6
  print ib_gmz_ua
  alter vprobe acmag=1
  alter vcopy acmag=1
  alter iprobe acmag=0
  ac dec 40 10k 1g
  let v_voltage = v(xgmz.gain)
  let i_voltage = i(vprobe) - i(vcopy)
  set voltage_run = $curplot
  alter vprobe acmag=0
  alter vcopy acmag=0
  alter iprobe acmag=1
  ac dec 40 10k 1g
  let v_current = v(xgmz.gain)
  let i_current = i(vprobe) - i(vcopy)
  let cross = {$voltage_run}.i_voltage*v_current - {$voltage_run}.v_voltage*i_current
  let loop = -1/(1 - 1/(2*cross - {$voltage_run}.v_voltage - i_current))
  let loop_mag = abs(loop)
  let loop_deg = 180/pi*cph(loop)
  let turns = floor((loop_deg[0] + 180)/360)
  meas ac ugf_hz when loop_mag=1 fall=1
  meas ac deg_at_ugf find loop_deg when loop_mag=1 fall=1
  let pm_deg = 180 + deg_at_ugf - 360*turns
  let ugf_mhz = ugf_hz/1e6
  let dc_gain_db = 20*log10(loop_mag[0])
  echo "VOUT at $level V"
  print pm_deg ugf_mhz dc_gain_db
  destroy all
end
.endc
.end
