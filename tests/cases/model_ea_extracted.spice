* ======================================================================
* model_ea_extracted.spice  Extracted nv_ea cut down for the probe tests
* ======================================================================
* Three tail fingers (two drain first, one source first), two
* second stage fingers the same way, and devices that must stay put.
.subckt nv_ea VIN GND VREFH VSS FB IB_EA EN_H SS_RELB_H GATE
X0 tail IB_EA VIN VIN sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=4
X1 VIN IB_EA tail VIN sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=4
X2 tail IB_EA VIN VIN sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=4
X3 IB_EA IB_EA VIN VIN sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=4
X4 out1 FB tail tail sky130_fd_pr__pfet_g5v0d10v5 ad=2.03 pd=14.58 as=2.03 ps=14.58 w=7 l=2
X5 GATE out1 GND GND sky130_fd_pr__nfet_g5v0d10v5 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=2
X6 GND out1 GATE GND sky130_fd_pr__nfet_g5v0d10v5 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=2
X7 GATE EN_H VIN VIN sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X8 zero GATE GND sky130_fd_pr__res_high_po_0p35 l=18
X9 zero out1 sky130_fd_pr__cap_mim_m3_1 l=12 w=12
Cw0 GATE tail 1.962e-17
Cw1 GND out1 7.41042e-14
.ends nv_ea
