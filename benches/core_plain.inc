* ======================================================================
* core_plain.inc  Regulator core less its Gm(s) cell
* ======================================================================
* Wired as navela_core, with the divider alone between VOUT and FB. The
* Gm(s) cell's bias current still flows, into a diode of its own.
.subckt core_plain VIN GND VOUT VREF VLOGIC BIAS_EN SS_REL PG_CMP GATE
xls_bias  VIN GND VLOGIC BIAS_EN EN_H ENB_H                      nv_ls
xls_ramp  VIN GND VLOGIC SS_REL SS_REL_H SS_RELB_H                nv_ls
xbias     VIN GND EN_H ENB_H IB_EA IB_GMZ IB_PG IB_SS             nv_bias
xref      VREF GND VREFH                                          nv_ref
xss       VIN GND IB_SS VREF EN_H SS_REL_H SS_RELB_H FB VSS GATE  nv_ss
xea       VIN GND VREFH VSS FB IB_EA EN_H SS_RELB_H GATE          nv_ea
xdiv      VOUT GND PGTAP FB                                       nv_div
xpg       VIN GND VLOGIC PGTAP VREF IB_PG EN_H PG_CMP             nv_pg
xgmz_load IB_GMZ IB_GMZ VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=1.5 L=8 nf=1 mult=1
.ends
