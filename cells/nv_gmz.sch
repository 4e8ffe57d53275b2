v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ======================================================================
* nv_gmz.sch  Gm(s) cell, C1 current into the feedback node
* ======================================================================} -3800 -1160 0 0 0.4 0.4 {}
T {Reference diode} -3250 -980 0 0 0.4 0.4 {}
T {NMOS reference branch} -2800 -980 0 0 0.4 0.4 {}
T {Start-up} -2350 -980 0 0 0.4 0.4 {}
T {PMOS cascode bias} -1900 -980 0 0 0.4 0.4 {}
T {Boost amplifier load bias} -1450 -980 0 0 0.4 0.4 {}
T {Fold source and common gate device} -100 -980 0 0 0.4 0.4 {}
T {Boost amplifier} -640 -400 0 0 0.4 0.4 {}
T {Hold the virtual ground one NMOS VGS above
GND, so a VIN ripple does not stand across
C1. The input's own output resistance sets
the gain near 35.} -640 -350 0 0 0.25 0.25 {}
T {Fold into FB} 400 -400 0 0 0.4 0.4 {}
T {Fold the C1 current through a PMOS with its
gate on GND, so the common gate device stays
saturated at any VOUT and no mirror lies in
the path.} 400 -350 0 0 0.25 0.25 {}
T {Virtual ground and C1} -900 40 0 0 0.4 0.4 {}
T {nbias and cascode_bias each need the
other, so both can rest at zero current.
Pull cascode_bias down while nbias is
dead.} -2210 520 0 0 0.25 0.25 {}
T {Filter the FB sink's bias. At low VOUT
that sink runs in triode, and its gate to
drain capacitance would put the FB signal
on nbias.} 200 220 0 0 0.25 0.25 {}
C {iopin.sym} -3800 -880 0 1 {name=p1 lab=VIN}
C {iopin.sym} -3800 980 0 1 {name=p2 lab=GND}
C {iopin.sym} -900 150 0 1 {name=p3 lab=VOUT}
C {iopin.sym} 1100 100 0 0 {name=p4 lab=FB}
C {iopin.sym} -3800 -220 0 1 {name=p5 lab=IB_GMZ}
C {iopin.sym} -3800 -280 0 1 {name=p6 lab=EN_H}
C {iopin.sym} -3800 -120 0 1 {name=p7 lab=ENB_H}
N -3800 -880 20 -880 {}
N -3800 980 720 980 {}
N -3800 -220 -3190 -220 {}
N -3800 -280 -3570 -280 {}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} -3550 -280 0 0 {name=OFF_DIODE W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=VIN model=pfet_g5v0d10v5 spiceprefix=X}
N -3530 -310 -3530 -880 {}
N -3530 -250 -3530 -220 {}
T {turns the PMOS mirrors off} -3520 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} -3150 -280 0 0 {name=DIODE1 W=1.5 L=8 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=VIN model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} -3150 -380 0 0 {name=DIODE2 W=1.5 L=8 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=VIN model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} -3150 -480 0 0 {name=DIODE3 W=1.5 L=8 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=VIN model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} -3150 -580 0 0 {name=DIODE4 W=1.5 L=8 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=VIN model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} -3150 -680 0 0 {name=DIODE5 W=1.5 L=8 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=VIN model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} -3150 -780 0 0 {name=DIODE6 W=1.5 L=8 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=VIN model=pfet_g5v0d10v5 spiceprefix=X}
N -3130 -810 -3130 -880 {}
N -3130 -750 -3130 -710 {}
N -3130 -650 -3130 -610 {}
N -3130 -550 -3130 -510 {}
N -3130 -450 -3130 -410 {}
N -3130 -350 -3130 -310 {}
C {lab_wire.sym} -3130 -730 0 1 {name=l1 lab=diode_level5}
C {lab_wire.sym} -3130 -630 0 1 {name=l2 lab=diode_level4}
C {lab_wire.sym} -3130 -530 0 1 {name=l3 lab=diode_level3}
C {lab_wire.sym} -3130 -430 0 1 {name=l4 lab=diode_level2}
C {lab_wire.sym} -3130 -330 0 1 {name=l5 lab=diode_level1}
N -3170 -780 -3190 -780 {}
N -3170 -680 -3190 -680 {}
N -3170 -580 -3190 -580 {}
N -3170 -480 -3190 -480 {}
N -3170 -380 -3190 -380 {}
N -3170 -280 -3190 -280 {}
N -3190 -780 -3190 -220 {}
N -3130 -250 -3130 -220 {}
N -3190 -220 -3130 -220 {}
T {four units, each W 3 L 48
as six levels of two devices} -3010 -495 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} -2700 -280 0 0 {name=REF1 W=1.5 L=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=VIN model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} -2700 -380 0 0 {name=REF2 W=1.5 L=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=VIN model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} -2700 -480 0 0 {name=REF3 W=1.5 L=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=VIN model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} -2700 -580 0 0 {name=REF4 W=1.5 L=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=VIN model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} -2700 -680 0 0 {name=REF5 W=1.5 L=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=VIN model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} -2700 -780 0 0 {name=REF6 W=1.5 L=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=VIN model=pfet_g5v0d10v5 spiceprefix=X}
N -2680 -810 -2680 -880 {}
N -2680 -750 -2680 -710 {}
N -2680 -650 -2680 -610 {}
N -2680 -550 -2680 -510 {}
N -2680 -450 -2680 -410 {}
N -2680 -350 -2680 -310 {}
C {lab_wire.sym} -2680 -730 0 1 {name=l6 lab=ref_level5}
C {lab_wire.sym} -2680 -630 0 1 {name=l7 lab=ref_level4}
C {lab_wire.sym} -2680 -530 0 1 {name=l8 lab=ref_level3}
C {lab_wire.sym} -2680 -430 0 1 {name=l9 lab=ref_level2}
C {lab_wire.sym} -2680 -330 0 1 {name=l10 lab=ref_level1}
N -2720 -780 -2740 -780 {}
N -2720 -680 -2740 -680 {}
N -2720 -580 -2740 -580 {}
N -2720 -480 -2740 -480 {}
N -2720 -380 -2740 -380 {}
N -2720 -280 -2740 -280 {}
N -2740 -780 -2740 -280 {}
C {lab_pin.sym} -2740 -780 0 0 {name=l11 lab=IB_GMZ}
T {one unit, 0.25 uA} -2560 -495 0 0 0.2 0.2 {}
N -2680 -250 -2680 -210 {}
C {lab_wire.sym} -2680 -230 0 1 {name=l12 lab=ref_top}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} -2700 -180 0 0 {name=REF_CASCODE W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=VIN model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -2720 -180 0 0 {name=l13 lab=cascode_bias}
T {0.25 uA/um as the fold source
cascode, so both track VIN alike} -2560 -190 0 0 0.2 0.2 {}
N -2680 -150 -2680 350 {}
C {lab_wire.sym} -2680 -60 0 1 {name=l14 lab=nbias}
N -2680 40 -2540 40 {}
N -2540 40 -2540 70 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} -2560 100 0 0 {name=OFF_NBIAS W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -2580 100 0 0 {name=l15 lab=ENB_H}
C {lab_pin.sym} -2540 130 0 0 {name=l16 lab=GND}
T {turns the NMOS mirrors
and the load off} -2530 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} -2700 380 0 0 {name=NREF1 W=1.5 L=8 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} -2700 480 0 0 {name=NREF2 W=1.5 L=8 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} -2700 580 0 0 {name=NREF3 W=1.5 L=8 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} -2700 680 0 0 {name=NREF4 W=1.5 L=8 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} -2700 780 0 0 {name=NREF5 W=1.5 L=8 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} -2700 880 0 0 {name=NREF6 W=1.5 L=8 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
N -2680 410 -2680 450 {}
N -2680 510 -2680 550 {}
N -2680 610 -2680 650 {}
N -2680 710 -2680 750 {}
N -2680 810 -2680 850 {}
N -2680 910 -2680 980 {}
C {lab_wire.sym} -2680 430 0 1 {name=l17 lab=nref_level1}
C {lab_wire.sym} -2680 530 0 1 {name=l18 lab=nref_level2}
C {lab_wire.sym} -2680 630 0 1 {name=l19 lab=nref_level3}
C {lab_wire.sym} -2680 730 0 1 {name=l20 lab=nref_level4}
C {lab_wire.sym} -2680 830 0 1 {name=l21 lab=nref_level5}
N -2720 380 -2740 380 {}
N -2720 480 -2740 480 {}
N -2720 580 -2740 580 {}
N -2720 680 -2740 680 {}
N -2720 780 -2740 780 {}
N -2720 880 -2740 880 {}
N -2740 300 -2740 880 {}
N -2740 300 -2680 300 {}
T {two units, 0.125 uA each,
L 48 for matching} -2560 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} -2250 -280 0 0 {name=START_SOURCE1 W=1.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=VIN model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} -2250 -380 0 0 {name=START_SOURCE2 W=1.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=VIN model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} -2250 -480 0 0 {name=START_SOURCE3 W=1.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=VIN model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} -2250 -580 0 0 {name=START_SOURCE4 W=1.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=VIN model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} -2250 -680 0 0 {name=START_SOURCE5 W=1.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=VIN model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} -2250 -780 0 0 {name=START_SOURCE6 W=1.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=VIN model=pfet_g5v0d10v5 spiceprefix=X}
N -2230 -810 -2230 -880 {}
N -2230 -750 -2230 -710 {}
N -2230 -650 -2230 -610 {}
N -2230 -550 -2230 -510 {}
N -2230 -450 -2230 -410 {}
N -2230 -350 -2230 -310 {}
C {lab_wire.sym} -2230 -730 0 1 {name=l22 lab=start_level5}
C {lab_wire.sym} -2230 -630 0 1 {name=l23 lab=start_level4}
C {lab_wire.sym} -2230 -530 0 1 {name=l24 lab=start_level3}
C {lab_wire.sym} -2230 -430 0 1 {name=l25 lab=start_level2}
C {lab_wire.sym} -2230 -330 0 1 {name=l26 lab=start_level1}
N -2270 -780 -2290 -780 {}
N -2270 -680 -2290 -680 {}
N -2270 -580 -2290 -580 {}
N -2270 -480 -2290 -480 {}
N -2270 -380 -2290 -380 {}
N -2270 -280 -2290 -280 {}
N -2290 -780 -2290 -280 {}
C {lab_pin.sym} -2290 -780 0 0 {name=l27 lab=IB_GMZ}
T {one unit, 0.125 uA trickle} -2110 -495 0 0 0.2 0.2 {}
N -2230 -250 -2230 350 {}
C {lab_wire.sym} -2230 -200 0 1 {name=l28 lab=start_sense}
N -2230 100 -2120 100 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} -2100 100 0 0 {name=START W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
N -2080 70 -2080 0 {}
N -2080 0 -1780 0 {}
C {lab_pin.sym} -2080 130 0 0 {name=l29 lab=GND}
T {pulls the cascode gates
down while nbias is dead} -2070 140 0 0 0.2 0.2 {}
N -2230 170 -2080 170 {}
N -2080 170 -2080 200 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} -2100 230 0 0 {name=OFF_START W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -2120 230 0 0 {name=l30 lab=ENB_H}
C {lab_pin.sym} -2080 260 0 0 {name=l31 lab=GND}
T {holds the start-up device
off while disabled} -2070 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} -2250 380 0 0 {name=START_SENSE W=1.5 L=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -2270 380 0 0 {name=l32 lab=nbias}
N -2230 410 -2230 980 {}
T {one short level, far stronger
than the trickle once nbias runs} -2220 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} -1800 -280 0 0 {name=BIAS_DIODE1 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=VIN model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} -1800 -380 0 0 {name=BIAS_DIODE2 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=VIN model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} -1800 -480 0 0 {name=BIAS_DIODE3 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=VIN model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} -1800 -580 0 0 {name=BIAS_DIODE4 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=VIN model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} -1800 -680 0 0 {name=BIAS_DIODE5 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=VIN model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} -1800 -780 0 0 {name=BIAS_DIODE6 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=VIN model=pfet_g5v0d10v5 spiceprefix=X}
N -1780 -810 -1780 -880 {}
N -1780 -750 -1780 -710 {}
N -1780 -650 -1780 -610 {}
N -1780 -550 -1780 -510 {}
N -1780 -450 -1780 -410 {}
N -1780 -350 -1780 -310 {}
C {lab_wire.sym} -1780 -730 0 1 {name=l33 lab=bias_diode_level5}
C {lab_wire.sym} -1780 -630 0 1 {name=l34 lab=bias_diode_level4}
C {lab_wire.sym} -1780 -530 0 1 {name=l35 lab=bias_diode_level3}
C {lab_wire.sym} -1780 -430 0 1 {name=l36 lab=bias_diode_level2}
C {lab_wire.sym} -1780 -330 0 1 {name=l37 lab=bias_diode_level1}
N -1820 -780 -1840 -780 {}
N -1820 -680 -1840 -680 {}
N -1820 -580 -1840 -580 {}
N -1820 -480 -1840 -480 {}
N -1820 -380 -1840 -380 {}
N -1820 -280 -1840 -280 {}
N -1840 -780 -1840 -220 {}
N -1840 -220 -1780 -220 {}
T {L 48 in six levels,
leaves the units 0.6 V} -1660 -495 0 0 0.2 0.2 {}
N -1780 -250 -1780 350 {}
C {lab_wire.sym} -1780 -150 0 1 {name=l38 lab=cascode_bias}
N -1780 -40 -1600 -40 {}
N -1600 -40 -1600 -70 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1600 -100 2 0 {name=BIAS_FILTER W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -1600 -130 0 1 {name=l39 lab=VIN}
T {0.2 pF, keeps the cascode gates
on VIN at high frequency} -1590 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} -1800 380 0 0 {name=BIAS_SINK1 W=1.5 L=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} -1800 480 0 0 {name=BIAS_SINK2 W=1.5 L=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} -1800 580 0 0 {name=BIAS_SINK3 W=1.5 L=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} -1800 680 0 0 {name=BIAS_SINK4 W=1.5 L=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} -1800 780 0 0 {name=BIAS_SINK5 W=1.5 L=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} -1800 880 0 0 {name=BIAS_SINK6 W=1.5 L=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
N -1780 410 -1780 450 {}
N -1780 510 -1780 550 {}
N -1780 610 -1780 650 {}
N -1780 710 -1780 750 {}
N -1780 810 -1780 850 {}
N -1780 910 -1780 980 {}
C {lab_wire.sym} -1780 430 0 1 {name=l40 lab=bias_sink_level1}
C {lab_wire.sym} -1780 530 0 1 {name=l41 lab=bias_sink_level2}
C {lab_wire.sym} -1780 630 0 1 {name=l42 lab=bias_sink_level3}
C {lab_wire.sym} -1780 730 0 1 {name=l43 lab=bias_sink_level4}
C {lab_wire.sym} -1780 830 0 1 {name=l44 lab=bias_sink_level5}
N -1820 380 -1840 380 {}
N -1820 480 -1840 480 {}
N -1820 580 -1840 580 {}
N -1820 680 -1840 680 {}
N -1820 780 -1840 780 {}
N -1820 880 -1840 880 {}
N -1840 380 -1840 880 {}
C {lab_pin.sym} -1840 380 0 0 {name=l45 lab=nbias}
T {one unit, 0.125 uA} -1660 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} -1350 -280 0 0 {name=LOAD_DIODE W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=VIN model=pfet_g5v0d10v5 spiceprefix=X}
N -1330 -310 -1330 -880 {}
N -1370 -280 -1390 -280 {}
N -1390 -280 -1390 -220 {}
N -1390 -220 -1330 -220 {}
T {low VSG, leaves the load
0.33 V at ss_cold} -1210 -300 0 0 0.2 0.2 {}
N -1330 -250 -1330 350 {}
C {lab_wire.sym} -1330 -150 0 1 {name=l46 lab=load_bias}
N -1330 -40 -1150 -40 {}
N -1150 -40 -1150 -70 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1150 -100 2 0 {name=LOAD_FILTER W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -1150 -130 0 1 {name=l47 lab=VIN}
T {1 pF, keeps the load VSG
still at high frequency} -1140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} -1350 380 0 0 {name=LOAD_SINK1 W=1.5 L=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} -1350 480 0 0 {name=LOAD_SINK2 W=1.5 L=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} -1350 580 0 0 {name=LOAD_SINK3 W=1.5 L=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} -1350 680 0 0 {name=LOAD_SINK4 W=1.5 L=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} -1350 780 0 0 {name=LOAD_SINK5 W=1.5 L=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} -1350 880 0 0 {name=LOAD_SINK6 W=1.5 L=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
N -1330 410 -1330 450 {}
N -1330 510 -1330 550 {}
N -1330 610 -1330 650 {}
N -1330 710 -1330 750 {}
N -1330 810 -1330 850 {}
N -1330 910 -1330 980 {}
C {lab_wire.sym} -1330 430 0 1 {name=l48 lab=load_sink_level1}
C {lab_wire.sym} -1330 530 0 1 {name=l49 lab=load_sink_level2}
C {lab_wire.sym} -1330 630 0 1 {name=l50 lab=load_sink_level3}
C {lab_wire.sym} -1330 730 0 1 {name=l51 lab=load_sink_level4}
C {lab_wire.sym} -1330 830 0 1 {name=l52 lab=load_sink_level5}
N -1370 380 -1390 380 {}
N -1370 480 -1390 480 {}
N -1370 580 -1390 580 {}
N -1370 680 -1390 680 {}
N -1370 780 -1390 780 {}
N -1370 880 -1390 880 {}
N -1390 380 -1390 880 {}
C {lab_pin.sym} -1390 380 0 0 {name=l53 lab=nbias}
T {one unit, 0.125 uA} -1210 565 0 0 0.2 0.2 {}
N -900 150 -780 150 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -750 150 1 0 {name=C1 W=31.5 L=31.5 MF=4 model=cap_mim_m3_1 spiceprefix=X}
T {8 pF as four units
for common centroid} -900 200 0 0 0.2 0.2 {}
N -720 150 20 150 {}
C {lab_wire.sym} -680 150 0 1 {name=l54 lab=virtual_ground}
N -600 150 -600 -20 {}
N -600 -20 -500 -20 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} -480 -20 0 0 {name=INPUT W=3 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -460 10 0 0 {name=l55 lab=GND}
T {two fingers halve the
drain on the gain node} -450 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} -480 -140 0 0 {name=LOAD W=3 L=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=VIN model=pfet_g5v0d10v5 spiceprefix=X}
N -460 -170 -460 -200 {}
C {lab_pin.sym} -460 -200 0 0 {name=l56 lab=VIN}
C {lab_pin.sym} -500 -140 0 0 {name=l57 lab=load_bias}
T {about 2 uA, small drain,
L for line rejection} -450 -235 0 0 0.2 0.2 {}
N -460 -110 -460 -50 {}
N -460 -80 -330 -80 {}
C {lab_wire.sym} -420 -80 0 1 {name=l58 lab=gain}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 -80 1 0 {name=PROBE L=1 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} -300 -100 0 0 {name=l59 lab=GND}
T {2 kohm, splits the boost loop
for its stability probe} -330 -150 0 0 0.2 0.2 {}
N -270 -80 -20 -80 {}
C {lab_wire.sym} -250 -80 0 1 {name=l60 lab=cascode_gate}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} -160 -50 0 0 {name=OFF_CASCODE W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -180 -50 0 0 {name=l61 lab=ENB_H}
C {lab_pin.sym} -140 -20 0 0 {name=l62 lab=GND}
T {holds the common
gate device off} -130 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} -180 180 0 0 {name=OFF_GROUND W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -200 180 0 0 {name=l63 lab=ENB_H}
C {lab_pin.sym} -160 210 0 0 {name=l64 lab=GND}
T {parks the virtual
ground at GND} -150 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 0 -280 0 0 {name=SOURCE1 W=1.5 L=8 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=VIN model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 0 -380 0 0 {name=SOURCE2 W=1.5 L=8 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=VIN model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 0 -480 0 0 {name=SOURCE3 W=1.5 L=8 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=VIN model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 0 -580 0 0 {name=SOURCE4 W=1.5 L=8 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=VIN model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 0 -680 0 0 {name=SOURCE5 W=1.5 L=8 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=VIN model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 0 -780 0 0 {name=SOURCE6 W=1.5 L=8 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=VIN model=pfet_g5v0d10v5 spiceprefix=X}
N 20 -810 20 -880 {}
N 20 -750 20 -710 {}
N 20 -650 20 -610 {}
N 20 -550 20 -510 {}
N 20 -450 20 -410 {}
N 20 -350 20 -310 {}
C {lab_wire.sym} 20 -730 0 1 {name=l65 lab=source_level5}
C {lab_wire.sym} 20 -630 0 1 {name=l66 lab=source_level4}
C {lab_wire.sym} 20 -530 0 1 {name=l67 lab=source_level3}
C {lab_wire.sym} 20 -430 0 1 {name=l68 lab=source_level2}
C {lab_wire.sym} 20 -330 0 1 {name=l69 lab=source_level1}
N -20 -780 -40 -780 {}
N -20 -680 -40 -680 {}
N -20 -580 -40 -580 {}
N -20 -480 -40 -480 {}
N -20 -380 -40 -380 {}
N -20 -280 -40 -280 {}
N -40 -780 -40 -280 {}
C {lab_pin.sym} -40 -780 0 0 {name=l70 lab=IB_GMZ}
T {ten units, 2.5 uA
feed both sinks} 140 -495 0 0 0.2 0.2 {}
N 20 -250 20 -210 {}
C {lab_wire.sym} 20 -230 0 1 {name=l71 lab=source_top}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 0 -180 0 0 {name=SOURCE_CASCODE W=5 L=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=VIN model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 -180 0 0 {name=l72 lab=cascode_bias}
T {holds the source current
against VIN ripple} 140 -190 0 0 0.2 0.2 {}
N 20 -150 20 -110 {}
N 20 -130 720 -130 {}
N 720 -130 720 -100 {}
C {lab_wire.sym} 60 -130 0 1 {name=l73 lab=fold}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 0 -80 0 0 {name=CASCODE W=1.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
T {narrow, its gate is most
of the gain node} 30 -35 0 0 0.2 0.2 {}
N 20 -50 20 350 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 0 380 0 0 {name=SINK1 W=1.5 L=8 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 0 480 0 0 {name=SINK2 W=1.5 L=8 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 0 580 0 0 {name=SINK3 W=1.5 L=8 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 0 680 0 0 {name=SINK4 W=1.5 L=8 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 0 780 0 0 {name=SINK5 W=1.5 L=8 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 0 880 0 0 {name=SINK6 W=1.5 L=8 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
N 20 410 20 450 {}
N 20 510 20 550 {}
N 20 610 20 650 {}
N 20 710 20 750 {}
N 20 810 20 850 {}
N 20 910 20 980 {}
C {lab_wire.sym} 20 430 0 1 {name=l74 lab=sink_level1}
C {lab_wire.sym} 20 530 0 1 {name=l75 lab=sink_level2}
C {lab_wire.sym} 20 630 0 1 {name=l76 lab=sink_level3}
C {lab_wire.sym} 20 730 0 1 {name=l77 lab=sink_level4}
C {lab_wire.sym} 20 830 0 1 {name=l78 lab=sink_level5}
N -20 380 -40 380 {}
N -20 480 -40 480 {}
N -20 580 -40 580 {}
N -20 680 -40 680 {}
N -20 780 -40 780 {}
N -20 880 -40 880 {}
N -40 380 -40 880 {}
C {lab_pin.sym} -40 380 0 0 {name=l79 lab=nbias}
T {sixteen units, 2 uA
set the common gate gm} 140 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 330 -100 0 0 {name=OFF_FOLD W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 310 -100 0 0 {name=l80 lab=ENB_H}
C {lab_pin.sym} 350 -70 0 0 {name=l81 lab=GND}
T {holds the fold at GND, so the
fold device leaves FB alone} 360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 700 -70 0 0 {name=FOLD W=5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=VIN model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 -70 0 0 {name=l82 lab=GND}
T {gate on GND puts the
fold one VSG up} 730 -25 0 0 0.2 0.2 {}
N 720 -40 720 350 {}
N 720 100 1100 100 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 700 380 0 0 {name=FB_SINK1 W=1.5 L=8 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 700 480 0 0 {name=FB_SINK2 W=1.5 L=8 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 700 580 0 0 {name=FB_SINK3 W=1.5 L=8 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 700 680 0 0 {name=FB_SINK4 W=1.5 L=8 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 700 780 0 0 {name=FB_SINK5 W=1.5 L=8 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 700 880 0 0 {name=FB_SINK6 W=1.5 L=8 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
N 720 410 720 450 {}
N 720 510 720 550 {}
N 720 610 720 650 {}
N 720 710 720 750 {}
N 720 810 720 850 {}
N 720 910 720 980 {}
C {lab_wire.sym} 720 430 0 1 {name=l83 lab=fb_sink_level1}
C {lab_wire.sym} 720 530 0 1 {name=l84 lab=fb_sink_level2}
C {lab_wire.sym} 720 630 0 1 {name=l85 lab=fb_sink_level3}
C {lab_wire.sym} 720 730 0 1 {name=l86 lab=fb_sink_level4}
C {lab_wire.sym} 720 830 0 1 {name=l87 lab=fb_sink_level5}
N 680 380 660 380 {}
N 680 480 660 480 {}
N 680 580 660 580 {}
N 680 680 660 680 {}
N 680 780 660 780 {}
N 680 880 660 880 {}
N 660 380 660 880 {}
T {four units, 0.5 uA, the least
current left in FB at VOUT 0} 840 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 420 2 0 {name=FILTER_R L=200 mult=1 model=res_high_po_0p35 spiceprefix=X}
N 500 390 500 360 {}
C {lab_pin.sym} 500 360 0 0 {name=l88 lab=nbias}
C {lab_pin.sym} 520 420 0 1 {name=l89 lab=GND}
T {200 kohm} 530 440 0 0 0.2 0.2 {}
N 500 450 500 530 {}
N 500 500 660 500 {}
C {lab_wire.sym} 560 500 0 1 {name=l90 lab=nbias_quiet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 560 0 0 {name=FILTER_C W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 500 590 500 980 {}
T {0.5 pF beside
the sink gates} 515 605 0 0 0.2 0.2 {}
