* ======================================================================
* nv_bias.spice  Cascoded beta-multiplier bias with start-up and enable
* ======================================================================
.subckt nv_bias VIN GND EN_H ENB_H IB_EA IB_GMZ IB_PG IB_SS

* ----------------------------------------------------------------------
* Beta multiplier core
* ----------------------------------------------------------------------
* Cascode each device whose drain would follow VIN
XMN1       nmos_gate     nmos_gate     GND           GND sky130_fd_pr__nfet_g5v0d10v5 W=5    L=2   nf=1 mult=2  ; two 1 uA units, weak inversion
XMN2       n2_drain      nmos_gate     degen         GND sky130_fd_pr__nfet_g5v0d10v5 W=5    L=2   nf=1 mult=16 ; K = 8, about 80 mV across R1
XMCASN2    pmos_cascode  sink_gate     n2_drain      GND sky130_fd_pr__nfet_g5v0d10v5 W=5    L=1   nf=1 mult=4  ; gate on sink_gate, n2_drain near 0.35 V
XMP3       p3_drain      pmos_gate     VIN           VIN sky130_fd_pr__pfet_g5v0d10v5 W=6    L=8   nf=1 mult=2  ; low overdrive, leaves room for cascodes at 2.4 V
XMCASP3    nmos_gate     pmos_cascode  p3_drain      VIN sky130_fd_pr__pfet_g5v0d10v5 W=6    L=1   nf=1 mult=2  ; wide, low Vsg
XMP4       p4_drain      pmos_gate     VIN           VIN sky130_fd_pr__pfet_g5v0d10v5 W=6    L=8   nf=1 mult=2  ; matches XMP3
XMCASP4    pmos_gate     pmos_cascode  p4_drain      VIN sky130_fd_pr__pfet_g5v0d10v5 W=6    L=1   nf=1 mult=2  ; matches XMCASP3
XR2        pmos_gate     pmos_cascode  GND               sky130_fd_pr__res_high_po_0p35 L=190 mult=1          ; 190 kohm, 0.38 V at tt
XR1        degen         GND           GND               sky130_fd_pr__res_high_po_0p69 L=86  mult=1          ; 2 uA a branch at tt
C_wire_nmos_gate    nmos_gate    GND 10f
C_wire_pmos_gate    pmos_gate    GND 20f
C_wire_pmos_cascode pmos_cascode GND 20f

* ----------------------------------------------------------------------
* Cascode bias
* ----------------------------------------------------------------------
* Bias every cascode from pmos_gate, so none can rest apart from the core
XMPCASBIAS nmos_cascode  pmos_gate     VIN           VIN sky130_fd_pr__pfet_g5v0d10v5 W=3    L=8   nf=1 mult=1  ; 0.5 uA, half an XMP4 unit
XMNCASBIAS nmos_cascode  nmos_cascode  GND           GND sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=20  nf=1 mult=1  ; 1.51 V at tt, output drains near 0.5 V
C_wire_nmos_cascode nmos_cascode GND 30f

* ----------------------------------------------------------------------
* Output mirror
* ----------------------------------------------------------------------
XMP5       p5_drain      pmos_gate     VIN           VIN sky130_fd_pr__pfet_g5v0d10v5 W=6    L=8   nf=1 mult=2  ; third leg, matches XMP3
XMCASP5    sink_gate     pmos_cascode  p5_drain      VIN sky130_fd_pr__pfet_g5v0d10v5 W=6    L=1   nf=1 mult=2  ; matches XMCASP3
XMCASSINK  sink_gate     nmos_cascode  sink_drain    GND sky130_fd_pr__nfet_g5v0d10v5 W=4    L=1   nf=1 mult=2  ; sets XMNSINK drain equal to the outputs
XMNSINK    sink_drain    sink_gate     GND           GND sky130_fd_pr__nfet_g5v0d10v5 W=1    L=8   nf=1 mult=2  ; strong inversion, low gm/I for matching
XMOUTEA    ea_drain      sink_gate     GND           GND sky130_fd_pr__nfet_g5v0d10v5 W=1    L=8   nf=1 mult=2  ; 2 uA
XMCASEA    IB_EA         nmos_cascode  ea_drain      GND sky130_fd_pr__nfet_g5v0d10v5 W=4    L=1   nf=1 mult=2  ; wide, low Vgs
XMOUTGMZ   gmz_drain     sink_gate     GND           GND sky130_fd_pr__nfet_g5v0d10v5 W=1    L=8   nf=1 mult=1  ; 1 uA
XMCASGMZ   IB_GMZ        nmos_cascode  gmz_drain     GND sky130_fd_pr__nfet_g5v0d10v5 W=4    L=1   nf=1 mult=1  ; half of XMCASEA
XMOUTPG    pg_drain      sink_gate     GND           GND sky130_fd_pr__nfet_g5v0d10v5 W=1    L=8   nf=1 mult=1  ; 1 uA
XMCASPG    IB_PG         nmos_cascode  pg_drain      GND sky130_fd_pr__nfet_g5v0d10v5 W=4    L=1   nf=1 mult=1  ; half of XMCASEA
XMOUTSS    ss_drain      sink_gate     GND           GND sky130_fd_pr__nfet_g5v0d10v5 W=1    L=8   nf=1 mult=1  ; 1 uA
XMCASSS    IB_SS         nmos_cascode  ss_drain      GND sky130_fd_pr__nfet_g5v0d10v5 W=4    L=1   nf=1 mult=1  ; half of XMCASEA
C_wire_sink_gate    sink_gate    GND 30f

* ----------------------------------------------------------------------
* Enable clamps
* ----------------------------------------------------------------------
XMPOFF     pmos_gate     EN_H          VIN           VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 nf=1 mult=1  ; ties PMOS gates to VIN when disabled
XMNOFF     nmos_gate     ENB_H         GND           GND sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 mult=1  ; ties the core NMOS gates low
XMSOFF     sink_gate     ENB_H         GND           GND sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 mult=1  ; turns every output off

* ----------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------
XCKICK     kick          EN_H                                  sky130_fd_pr__cap_mim_m3_1 W=15 L=15 MF=1           ; EN_H edge charges kick, no static current
XMSTART    pmos_gate     kick          GND           GND sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=8   nf=1 mult=1  ; weak pull on PMOS gates, small overshoot
XMSENSE    kick          nmos_gate     GND           GND sky130_fd_pr__nfet_g5v0d10v5 W=1    L=2   nf=1 mult=1  ; empties kick once the core runs
XMKOFF     kick          ENB_H         GND           GND sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=8   nf=1 mult=1  ; weak, so a slow ENB_H fall spares kick
.ends
