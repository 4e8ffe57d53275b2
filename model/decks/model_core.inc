* ======================================================================
* model_core.inc  Analog core with sense sources for the model runs
* ======================================================================
* The same cells as navela_core, with zero-volt sources that carry the
* Gm(s) cell's output current and the divider's current.
.subckt model_core VIN GND VOUT VREF VLOGIC BIAS_EN SS_REL PG_CMP GATE
xls_bias   VIN GND VLOGIC BIAS_EN EN_H ENB_H                      nv_ls
xls_ramp   VIN GND VLOGIC SS_REL SS_REL_H SS_RELB_H                nv_ls
xbias      VIN GND EN_H ENB_H IB_EA IB_GMZ IB_PG IB_SS             nv_bias
xref       VREF GND VREFH                                          nv_ref
xss        VIN GND IB_SS VREF EN_H SS_REL_H SS_RELB_H FB VSS GATE  nv_ss
xea        VIN GND VREFH VSS FB IB_EA EN_H SS_RELB_H GATE          nv_ea_probe
xgmz       VIN GND VOUT FB_GMZ IB_GMZ EN_H ENB_H                   nv_gmz
vgmz_sense FB_GMZ FB 0
xdiv       VOUT_DIV GND PGTAP FB                                   nv_div
vdiv_sense VOUT VOUT_DIV 0
xpg        VIN GND VLOGIC PGTAP VREF IB_PG EN_H PG_CMP             nv_pg
.ends
