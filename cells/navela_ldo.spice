* ======================================================================
* navela_ldo.spice  Navela regulator assembled from its leaf cells
* ======================================================================

* ----------------------------------------------------------------------
* Analog core without the pass device
* ----------------------------------------------------------------------
* GATE leaves as a port so that a loop-gain bench can break the loop there
.subckt navela_core VIN GND VOUT VREF VLOGIC BIAS_EN SS_REL PG_CMP GATE
xls_bias  VIN GND VLOGIC BIAS_EN EN_H ENB_H                      nv_ls
xls_ramp  VIN GND VLOGIC SS_REL SS_REL_H SS_RELB_H                nv_ls
xbias     VIN GND EN_H ENB_H IB_EA IB_GMZ IB_PG IB_SS             nv_bias
xref      VREF GND VREFH                                          nv_ref
xss       VIN GND IB_SS VREF EN_H SS_REL_H SS_RELB_H FB VSS GATE  nv_ss
xea       VIN GND VREFH VSS FB IB_EA EN_H SS_RELB_H GATE          nv_ea
xgmz      VIN GND VOUT FB IB_GMZ EN_H ENB_H                       nv_gmz
xdiv      VOUT GND PGTAP FB                                       nv_div
xpg       VIN GND VLOGIC PGTAP VREF IB_PG EN_H PG_CMP             nv_pg
.ends

* ----------------------------------------------------------------------
* Whole regulator
* ----------------------------------------------------------------------
.subckt navela_ldo VIN GND VOUT VREF VLOGIC CLK EN PG
xseq      VLOGIC GND CLK EN PG_CMP BIAS_EN SS_REL PG              nv_seq
xcore     VIN GND VOUT VREF VLOGIC BIAS_EN SS_REL PG_CMP GATE     navela_core
xpass     VIN GATE VOUT                                           nv_pass
.ends
