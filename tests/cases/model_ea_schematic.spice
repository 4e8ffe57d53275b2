* ======================================================================
* model_ea_schematic.spice  Schematic nv_ea cut down for the probe tests
* ======================================================================
.subckt nv_ea VIN GND VREFH VSS FB IB_EA EN_H SS_RELB_H GATE
XMT tail IB_EA VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=4 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' sa=0 sb=0 sd=0 mult=3 m=3
XM1A out1 FB tail tail sky130_fd_pr__pfet_g5v0d10v5 L=2 W=7 nf=1 mult=1 m=1
XM5 GATE out1 GND GND sky130_fd_pr__nfet_g5v0d10v5 L=2 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' mult=44 m=44
XCC zero out1 sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1 m=1
XRZ GATE zero GND sky130_fd_pr__res_high_po_0p35 L=18 mult=1 m=1
.ends
