v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ======================================================================
* nv_gmz.sch  Gm(s) cell, C1 current into the feedback node
* ======================================================================} -2100 -1240 0 0 0.4 0.4 {}
T {Mirror units are two levels of L 20: W 2.5 for the PMOS and W 5 for the NMOS, 0.25 uA each.
The reference, source and sinks are all made of the same unit, so their currents keep the
ratios of their unit counts.} -2100 -1090 0 0 0.25 0.25 {}
T {Reference diode} -1950 -980 0 0 0.4 0.4 {}
T {Reference branch} -1350 -980 0 0 0.4 0.4 {}
T {Start-up} -700 -980 0 0 0.4 0.4 {}
T {PMOS cascode bias} -170 -980 0 0 0.4 0.4 {}
T {Load bias} 300 -980 0 0 0.4 0.4 {}
T {C1 and virtual ground} 670 -20 0 0 0.4 0.4 {}
T {Boost amplifier} 950 -520 0 0 0.4 0.4 {}
T {Fold source and fold into FB} 1750 -980 0 0 0.4 0.4 {}
T {nbias and cascode_bias each need the
other, so both can rest at zero current.
Pull cascode_bias down while nbias is
dead.} -600 640 0 0 0.25 0.25 {}
T {Kick nbias while it is dead, and hold the
boost amplifier's load on meanwhile, so the
fold source charges C1 while the mirrors
wake. Both stop once the sense trips.} -600 -300 0 0 0.25 0.25 {}
T {Filter the FB sink's bias. At low VOUT
that sink runs in triode, and its gate to
drain capacitance would put the FB signal
on nbias.} -1250 80 0 0 0.25 0.25 {}
C {iopin.sym} -2100 -900 0 1 {name=p1 lab=VIN}
C {iopin.sym} -2100 900 0 1 {name=p2 lab=GND}
C {iopin.sym} 670 60 0 1 {name=p3 lab=VOUT}
C {iopin.sym} 2450 160 0 0 {name=p4 lab=FB}
C {iopin.sym} -2100 -640 0 1 {name=p5 lab=IB_GMZ}
C {iopin.sym} -2100 -760 0 1 {name=p6 lab=EN_H}
C {iopin.sym} -2100 780 0 1 {name=p7 lab=ENB_H}
N -2100 -900 2450 -900 {lab=VIN}
N -2100 900 2450 900 {lab=GND}
N -2100 -640 -1340 -640 {lab=IB_GMZ}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} -1900 -760 0 0 {name=OFF_DIODE W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=VIN model=pfet_g5v0d10v5 spiceprefix=X}
N -2100 -760 -1920 -760 {lab=EN_H}
N -1880 -790 -1880 -900 {lab=VIN}
N -1880 -730 -1880 -640 {lab=IB_GMZ}
T {turns the PMOS mirrors
off, L 1 so its gate and
drain leave on one side} -1990 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} -1700 -840 0 0 {name=DIODE2 W=2.5 L=20 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=VIN model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} -1700 -760 0 0 {name=DIODE1 W=2.5 L=20 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=VIN model=pfet_g5v0d10v5 spiceprefix=X}
N -1680 -870 -1680 -900 {lab=VIN}
N -1680 -810 -1680 -790 {lab=diode_level1}
C {lab_wire.sym} -1680 -800 0 1 {name=l1 lab=diode_level1}
N -1680 -730 -1680 -640 {lab=IB_GMZ}
N -1720 -840 -1740 -840 {lab=IB_GMZ}
N -1720 -760 -1740 -760 {lab=IB_GMZ}
N -1740 -840 -1740 -640 {lab=IB_GMZ}
T {four units, 1 uA} -1540 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} -1300 -840 0 0 {name=REF2 W=2.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=VIN model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} -1300 -760 0 0 {name=REF1 W=2.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=VIN model=pfet_g5v0d10v5 spiceprefix=X}
N -1280 -870 -1280 -900 {lab=VIN}
N -1280 -810 -1280 -790 {lab=ref_level1}
C {lab_wire.sym} -1280 -800 0 1 {name=l2 lab=ref_level1}
N -1320 -840 -1340 -840 {lab=IB_GMZ}
N -1320 -760 -1340 -760 {lab=IB_GMZ}
N -1340 -840 -1340 -640 {lab=IB_GMZ}
T {one unit, 0.25 uA} -1140 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} -1300 -600 0 0 {name=REF_CASCODE W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=VIN model=pfet_g5v0d10v5 spiceprefix=X}
N -1280 -730 -1280 -630 {lab=ref_top}
C {lab_wire.sym} -1280 -680 0 1 {name=l3 lab=ref_top}
C {lab_pin.sym} -1320 -600 0 0 {name=l4 lab=cascode_bias}
T {0.25 uA/um as the fold source
cascode, so both track VIN alike} -1140 -620 0 0 0.2 0.2 {}
N -1280 -570 -1280 570 {lab=nbias}
C {lab_wire.sym} -1280 -100 0 1 {name=l5 lab=nbias}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} -1300 600 0 0 {name=NREF1 W=5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} -1300 680 0 0 {name=NREF2 W=5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
N -1280 630 -1280 650 {lab=nref_level1}
C {lab_wire.sym} -1280 640 0 1 {name=l6 lab=nref_level1}
N -1280 710 -1280 900 {lab=GND}
N -1320 600 -1340 600 {lab=nbias}
N -1320 680 -1340 680 {lab=nbias}
N -1340 520 -1340 680 {lab=nbias}
N -1340 520 -1280 520 {lab=nbias}
T {one unit, 0.25 uA} -1140 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} -1150 450 0 0 {name=OFF_NBIAS W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
N -1130 420 -1130 380 {lab=nbias}
N -1130 380 -1280 380 {lab=nbias}
C {lab_pin.sym} -1170 450 0 0 {name=l7 lab=ENB_H}
N -1130 480 -1130 900 {lab=GND}
T {turns the NMOS mirrors
and the load off} -1120 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -1050 290 0 0 {name=FILTER_R L=200 mult=1 model=res_high_po_0p35 spiceprefix=X}
N -1280 230 -1050 230 {lab=nbias}
N -1050 230 -1050 260 {lab=nbias}
C {lab_pin.sym} -1070 290 0 0 {name=l8 lab=GND}
T {200 kohm} -910 280 0 0 0.2 0.2 {}
N -1050 320 -1050 420 {lab=nbias_quiet}
C {lab_wire.sym} -1050 370 0 1 {name=l9 lab=nbias_quiet}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1050 450 0 0 {name=FILTER_C W=24 L=10.67 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N -1050 480 -1050 900 {lab=GND}
T {0.5 pF beside
the sink gates} -910 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} -650 -840 0 0 {name=START_SOURCE2 W=1.25 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=VIN model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} -650 -760 0 0 {name=START_SOURCE1 W=1.25 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=VIN model=pfet_g5v0d10v5 spiceprefix=X}
N -630 -870 -630 -900 {lab=VIN}
N -630 -810 -630 -790 {lab=start_level1}
C {lab_wire.sym} -630 -800 0 1 {name=l10 lab=start_level1}
N -670 -840 -690 -840 {lab=IB_GMZ}
N -670 -760 -690 -760 {lab=IB_GMZ}
N -690 -840 -690 -700 {lab=IB_GMZ}
C {lab_pin.sym} -690 -700 0 0 {name=l11 lab=IB_GMZ}
T {half unit, 0.125 uA trickle} -490 -860 0 0 0.2 0.2 {}
N -630 -730 -630 370 {lab=start_sense}
C {lab_wire.sym} -630 -200 0 1 {name=l12 lab=start_sense}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} -650 400 0 0 {name=START_SENSE W=3 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -670 400 0 0 {name=l13 lab=nbias}
N -630 430 -630 900 {lab=GND}
T {one short level, far
stronger than the trickle
once nbias runs} -490 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} -500 500 0 0 {name=OFF_START W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
N -480 470 -480 320 {lab=start_sense}
N -480 320 -630 320 {lab=start_sense}
C {lab_pin.sym} -520 500 0 0 {name=l14 lab=ENB_H}
N -480 530 -480 900 {lab=GND}
T {holds the start-up
device off while
disabled} -470 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} -450 150 0 0 {name=START W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
N -470 150 -630 150 {lab=start_sense}
N -430 120 -430 90 {lab=cascode_bias}
C {lab_pin.sym} -430 90 0 0 {name=l15 lab=cascode_bias}
N -430 180 -430 210 {lab=GND}
C {lab_pin.sym} -430 210 0 0 {name=l16 lab=GND}
T {pulls the cascode
gates down while
nbias is dead} -410 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} -450 -600 0 0 {name=KICK_SOURCE W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=VIN model=pfet_g5v0d10v5 spiceprefix=X}
N -430 -630 -430 -650 {lab=VIN}
C {lab_pin.sym} -430 -650 0 0 {name=l50 lab=VIN}
C {lab_pin.sym} -470 -600 0 0 {name=l51 lab=IB_GMZ}
N -430 -570 -430 -430 {lab=kick}
C {lab_wire.sym} -430 -500 0 1 {name=l52 lab=kick}
T {about 1.3 uA, short L
as its current need
not match; lifts nbias
to 0.8 V in 2.5 us} -290 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} -450 -400 0 0 {name=KICK W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -470 -400 0 0 {name=l53 lab=start_sense}
N -430 -370 -430 -350 {lab=nbias}
C {lab_pin.sym} -430 -350 0 0 {name=l54 lab=nbias}
T {passes the kick
while nbias is dead} -290 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} -450 -150 0 0 {name=START_LOAD W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
N -470 -150 -630 -150 {lab=start_sense}
N -430 -180 -430 -200 {lab=load_bias}
C {lab_pin.sym} -430 -200 0 0 {name=l55 lab=load_bias}
N -430 -120 -430 -100 {lab=GND}
C {lab_pin.sym} -430 -100 0 0 {name=l56 lab=GND}
T {pulls the load gate
down while nbias is
dead, so the boost
loop charges C1 early} -290 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} -100 -840 0 0 {name=BIAS_DIODE2 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=VIN model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} -100 -760 0 0 {name=BIAS_DIODE1 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=VIN model=pfet_g5v0d10v5 spiceprefix=X}
N -80 -870 -80 -900 {lab=VIN}
N -80 -810 -80 -790 {lab=bias_diode_level1}
C {lab_wire.sym} -80 -800 0 1 {name=l17 lab=bias_diode_level1}
N -120 -840 -140 -840 {lab=cascode_bias}
N -120 -760 -140 -760 {lab=cascode_bias}
N -140 -840 -140 -700 {lab=cascode_bias}
N -140 -700 -80 -700 {lab=cascode_bias}
T {L 40 in two levels; with
0.16 uA it leaves the units
0.59 V at ss_cold} 60 -860 0 0 0.2 0.2 {}
N -80 -730 -80 570 {lab=cascode_bias}
C {lab_wire.sym} -80 -300 0 1 {name=l18 lab=cascode_bias}
C {sky130_fd_pr/cap_mim_m3_1.sym} -10 -560 2 0 {name=BIAS_FILTER W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N -10 -590 -10 -610 {lab=VIN}
C {lab_pin.sym} -10 -610 0 0 {name=l19 lab=VIN}
N -10 -530 -10 -500 {lab=cascode_bias}
N -10 -500 -80 -500 {lab=cascode_bias}
T {0.2 pF, keeps the
cascode gates on VIN
at high frequency} 130 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} -100 600 0 0 {name=BIAS_SINK1 W=3.2 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} -100 680 0 0 {name=BIAS_SINK2 W=3.2 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
N -80 630 -80 650 {lab=bias_sink_level1}
C {lab_wire.sym} -80 640 0 1 {name=l20 lab=bias_sink_level1}
N -80 710 -80 900 {lab=GND}
C {lab_pin.sym} -120 600 0 0 {name=l21 lab=nbias}
C {lab_pin.sym} -120 680 0 0 {name=l22 lab=nbias}
T {W 3.2 for 0.16 uA} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 350 -840 0 0 {name=LOAD_DIODE W=0.84 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=VIN model=pfet_g5v0d10v5 spiceprefix=X}
N 370 -870 370 -900 {lab=VIN}
N 330 -840 310 -840 {lab=load_bias}
N 310 -840 310 -780 {lab=load_bias}
N 310 -780 370 -780 {lab=load_bias}
T {W 0.84 for low VSG, leaves
the load 0.34 V at ss_cold} 510 -860 0 0 0.2 0.2 {}
N 370 -810 370 570 {lab=load_bias}
C {lab_wire.sym} 370 -300 0 1 {name=l23 lab=load_bias}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 -560 2 0 {name=LOAD_FILTER W=44 L=11 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 440 -590 440 -610 {lab=VIN}
C {lab_pin.sym} 440 -610 0 0 {name=l24 lab=VIN}
N 440 -530 440 -500 {lab=load_bias}
N 440 -500 370 -500 {lab=load_bias}
T {1 pF, keeps the
load VSG still at
high frequency} 580 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 350 600 0 0 {name=LOAD_SINK1 W=2.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 350 680 0 0 {name=LOAD_SINK2 W=2.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
N 370 630 370 650 {lab=load_sink_level1}
C {lab_wire.sym} 370 640 0 1 {name=l25 lab=load_sink_level1}
N 370 710 370 900 {lab=GND}
C {lab_pin.sym} 330 600 0 0 {name=l26 lab=nbias}
C {lab_pin.sym} 330 680 0 0 {name=l27 lab=nbias}
T {half unit, 0.125 uA} 510 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 60 1 0 {name=C1 W=31.5 L=31.5 MF=4 model=cap_mim_m3_1 spiceprefix=X}
N 670 60 770 60 {lab=VOUT}
N 830 60 1740 60 {lab=virtual_ground}
C {lab_wire.sym} 990 60 0 1 {name=l28 lab=virtual_ground}
T {8 pF as four units
for common centroid} 700 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 900 600 0 0 {name=SINK1 W=5 L=20 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 900 680 0 0 {name=SINK2 W=5 L=20 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
N 920 570 920 60 {lab=virtual_ground}
N 920 630 920 650 {lab=sink_level1}
C {lab_wire.sym} 920 640 0 1 {name=l29 lab=sink_level1}
N 920 710 920 900 {lab=GND}
C {lab_pin.sym} 880 600 0 0 {name=l30 lab=nbias}
C {lab_pin.sym} 880 680 0 0 {name=l31 lab=nbias}
T {eight units, 2 uA set
the common gate gm} 690 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1070 450 0 0 {name=OFF_GROUND W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
N 1090 420 1090 60 {lab=virtual_ground}
C {lab_pin.sym} 1050 450 0 0 {name=l32 lab=ENB_H}
N 1090 480 1090 900 {lab=GND}
T {parks the virtual
ground at GND} 1110 520 0 0 0.2 0.2 {}
T {Hold the virtual ground one NMOS VGS above
GND, so a VIN ripple does not stand across
C1. The input's own output resistance sets
the gain near 35.} 950 -470 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1270 250 0 0 {name=INPUT W=3 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
N 1250 250 1210 250 {lab=virtual_ground}
N 1210 250 1210 60 {lab=virtual_ground}
N 1290 220 1290 -220 {lab=gain}
C {lab_wire.sym} 1290 -40 0 1 {name=l33 lab=gain}
N 1290 280 1290 900 {lab=GND}
T {two fingers halve the
drain on the gain node} 1430 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1270 -250 0 0 {name=LOAD W=7.2 L=1.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=VIN model=pfet_g5v0d10v5 spiceprefix=X}
N 1290 -280 1290 -900 {lab=VIN}
C {lab_pin.sym} 1250 -250 0 0 {name=l34 lab=load_bias}
T {4.1 uA for the boost loop's
margin at high line; W 7.2 at half
the diode's density leaves 0.34 V
across it at ss_cold} 1430 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1420 -100 1 0 {name=PROBE L=1 mult=1 model=res_high_po_0p35 spiceprefix=X}
N 1290 -100 1390 -100 {lab=gain}
C {lab_pin.sym} 1420 -120 0 0 {name=l35 lab=GND}
N 1450 -100 1700 -100 {lab=cascode_gate}
C {lab_wire.sym} 1650 -100 0 1 {name=l36 lab=cascode_gate}
T {2 kohm, splits the boost
loop for its stability probe} 1360 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1580 -10 0 0 {name=OFF_CASCODE W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
N 1600 -40 1600 -100 {lab=cascode_gate}
C {lab_pin.sym} 1560 -10 0 0 {name=l37 lab=ENB_H}
N 1600 20 1600 40 {lab=GND}
C {lab_pin.sym} 1600 40 0 0 {name=l38 lab=GND}
T {holds the common
gate device off} 1460 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1720 30 0 0 {name=CASCODE W=1.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
N 1700 -100 1700 30 {lab=cascode_gate}
N 1740 0 1740 -300 {lab=fold}
T {narrow, its gate is
most of the gain node} 1760 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1850 -840 0 0 {name=SOURCE2 W=2.5 L=20 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=VIN model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1850 -760 0 0 {name=SOURCE1 W=2.5 L=20 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=VIN model=pfet_g5v0d10v5 spiceprefix=X}
N 1870 -870 1870 -900 {lab=VIN}
N 1870 -810 1870 -790 {lab=source_level1}
C {lab_wire.sym} 1870 -800 0 1 {name=l39 lab=source_level1}
N 1830 -840 1810 -840 {lab=IB_GMZ}
N 1830 -760 1810 -760 {lab=IB_GMZ}
N 1810 -840 1810 -700 {lab=IB_GMZ}
C {lab_pin.sym} 1810 -700 0 0 {name=l40 lab=IB_GMZ}
T {ten units, 2.5 uA
feed both sinks} 1990 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1850 -600 0 0 {name=SOURCE_CASCODE W=5 L=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=VIN model=pfet_g5v0d10v5 spiceprefix=X}
N 1870 -730 1870 -630 {lab=source_top}
C {lab_wire.sym} 1870 -680 0 1 {name=l41 lab=source_top}
C {lab_pin.sym} 1830 -600 0 0 {name=l42 lab=cascode_bias}
T {holds the source current
against VIN ripple} 1990 -620 0 0 0.2 0.2 {}
N 1870 -570 1870 -300 {lab=fold}
N 1740 -300 2170 -300 {lab=fold}
C {lab_wire.sym} 2050 -300 0 1 {name=l43 lab=fold}
T {Fold the C1 current through a PMOS with its
gate on GND, so the common gate device stays
saturated at any VOUT and no mirror lies in
the path.} 1990 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1990 -150 0 0 {name=OFF_FOLD W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
N 2010 -180 2010 -300 {lab=fold}
C {lab_pin.sym} 1970 -150 0 0 {name=l44 lab=ENB_H}
N 2010 -120 2010 -100 {lab=GND}
C {lab_pin.sym} 2010 -100 0 0 {name=l45 lab=GND}
T {holds the fold at GND,
so the fold device
leaves FB alone} 1960 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 2150 -230 0 0 {name=FOLD W=5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=VIN model=pfet_g5v0d10v5 spiceprefix=X}
N 2170 -300 2170 -260 {lab=fold}
C {lab_pin.sym} 2130 -230 0 0 {name=l46 lab=GND}
T {gate on GND puts
the fold one VSG up} 2310 -250 0 0 0.2 0.2 {}
N 2170 -200 2170 160 {lab=FB}
N 2170 160 2450 160 {lab=FB}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 2250 600 0 0 {name=FB_SINK1 W=5 L=20 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 2250 680 0 0 {name=FB_SINK2 W=5 L=20 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 body=GND model=nfet_g5v0d10v5 spiceprefix=X}
N 2270 570 2270 160 {lab=FB}
N 2270 630 2270 650 {lab=fb_sink_level1}
C {lab_wire.sym} 2270 640 0 1 {name=l47 lab=fb_sink_level1}
N 2270 710 2270 900 {lab=GND}
C {lab_pin.sym} 2230 600 0 0 {name=l48 lab=nbias_quiet}
C {lab_pin.sym} 2230 680 0 0 {name=l49 lab=nbias_quiet}
T {two units, 0.5 uA, the least
current left in FB at VOUT 0} 2410 590 0 0 0.2 0.2 {}
