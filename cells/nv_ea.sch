v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ======================================================================
* nv_ea.sch  Two-stage Miller error amplifier driving the pass gate
* ======================================================================} -1700 -1160 0 0 0.4 0.4 {}
T {Bias mirror and enable} -1560 -1010 0 0 0.4 0.4 {}
T {Input pair and soft-start reference} -1000 -870 0 0 0.4 0.4 {}
T {Mirror load and gain resistor} -1000 -360 0 0 0.4 0.4 {}
T {Release clamp} 760 -80 0 0 0.4 0.4 {}
T {Miller compensation} 1020 -560 0 0 0.4 0.4 {}
T {Second stage} 1060 -80 0 0 0.4 0.4 {}
T {Load and pull-up} 1280 -1010 0 0 0.4 0.4 {}
T {The lower of VREFH and VSS takes the reference
side's current, so VSS sets the reference while it
ramps and VREFH takes over once VSS is above.} -600 -880 0 0 0.25 0.25 {}
T {Gate of the pass device, which has 150 fF
of its own route in nv_pass} 1330 -580 0 0 0.25 0.25 {}
N -1700 -900 1550 -900 {lab=VIN}
N -1700 -100 1200 -100 {lab=GND}
C {iopin.sym} -1700 -900 0 1 {name=p0 lab=VIN}
C {iopin.sym} -1700 -100 0 1 {name=p1 lab=GND}
C {iopin.sym} -1700 -580 0 1 {name=p2 lab=VREFH}
C {iopin.sym} -1700 -550 0 1 {name=p3 lab=VSS}
C {iopin.sym} -1700 -520 0 1 {name=p4 lab=FB}
C {iopin.sym} -1700 -800 0 1 {name=p5 lab=IB_EA}
C {iopin.sym} -1700 -870 0 1 {name=p6 lab=EN_H}
C {iopin.sym} -1700 -220 0 1 {name=p7 lab=SS_RELB_H}
C {iopin.sym} 1550 -600 0 0 {name=p8 lab=GATE}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1500 -870 0 0 {name=MOFF W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {tail off while disabled} -1560 -970 0 0 0.2 0.2 {}
N -1700 -870 -1520 -870 {lab=EN_H}
N -1480 -870 -1450 -870 {lab=VIN}
N -1450 -870 -1450 -900 {lab=VIN}
N -1480 -840 -1480 -800 {lab=IB_EA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1300 -870 0 0 {name=MB W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {diode for IB_EA,
long for mirror accuracy} -1300 -790 0 0 0.2 0.2 {}
N -1280 -870 -1250 -870 {lab=VIN}
N -1250 -870 -1250 -900 {lab=VIN}
N -1320 -870 -1340 -870 {lab=IB_EA}
N -1340 -870 -1340 -800 {lab=IB_EA}
N -1280 -840 -1280 -800 {lab=IB_EA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1100 -870 0 0 {name=MT W=5 L=4 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {tail 6 uA, gm1 for a
0.3 pF Miller capacitor} -1070 -970 0 0 0.2 0.2 {}
N -1080 -870 -1050 -870 {lab=VIN}
N -1050 -870 -1050 -900 {lab=VIN}
N -1120 -870 -1140 -870 {lab=IB_EA}
N -1140 -870 -1140 -800 {lab=IB_EA}
N -1700 -800 -1140 -800 {lab=IB_EA}
N -1080 -840 -1080 -740 {lab=tail}
N -1080 -740 750 -740 {lab=tail}
N -1700 -580 -440 -580 {lab=VREFH}
N -1700 -550 -240 -550 {lab=VSS}
N -1700 -520 660 -520 {lab=FB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1000 -650 0 0 {name=M2A W=7 L=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N -980 -680 -980 -740 {lab=tail}
N -980 -650 -950 -650 {lab=tail}
N -950 -650 -950 -740 {lab=tail}
N -1020 -650 -1040 -650 {lab=VREFH}
N -1040 -650 -1040 -580 {lab=VREFH}
N -980 -620 -980 -480 {lab=diode}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -800 -650 0 0 {name=M2B W=7 L=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N -780 -680 -780 -740 {lab=tail}
N -780 -650 -750 -650 {lab=tail}
N -750 -650 -750 -740 {lab=tail}
N -820 -650 -840 -650 {lab=VREFH}
N -840 -650 -840 -580 {lab=VREFH}
N -780 -620 -780 -480 {lab=diode}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -600 -650 0 0 {name=M2C W=7 L=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N -580 -680 -580 -740 {lab=tail}
N -580 -650 -550 -650 {lab=tail}
N -550 -650 -550 -740 {lab=tail}
N -620 -650 -640 -650 {lab=VREFH}
N -640 -650 -640 -580 {lab=VREFH}
N -580 -620 -580 -480 {lab=diode}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 -650 0 0 {name=M2D W=7 L=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N -380 -680 -380 -740 {lab=tail}
N -380 -650 -350 -650 {lab=tail}
N -350 -650 -350 -740 {lab=tail}
N -420 -650 -440 -650 {lab=VREFH}
N -440 -650 -440 -580 {lab=VREFH}
N -380 -620 -380 -480 {lab=diode}
T {M2A to M2D matched to the FB side} -1000 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -650 0 0 {name=MSS W=7 L=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N -180 -680 -180 -740 {lab=tail}
N -180 -650 -150 -650 {lab=tail}
N -150 -650 -150 -740 {lab=tail}
N -220 -650 -240 -650 {lab=VSS}
N -240 -650 -240 -550 {lab=VSS}
N -180 -620 -180 -480 {lab=diode}
T {soft-start reference, eight units
as the FB side, lower gate wins} -170 -620 0 0 0.2 0.2 {}
N -980 -480 -180 -480 {lab=diode}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -650 0 0 {name=M1A W=7 L=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 120 -680 120 -740 {lab=tail}
N 120 -650 150 -650 {lab=tail}
N 150 -650 150 -740 {lab=tail}
N 80 -650 60 -650 {lab=FB}
N 60 -650 60 -520 {lab=FB}
N 120 -620 120 -480 {lab=out1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -650 0 0 {name=M1B W=7 L=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 320 -680 320 -740 {lab=tail}
N 320 -650 350 -650 {lab=tail}
N 350 -650 350 -740 {lab=tail}
N 280 -650 260 -650 {lab=FB}
N 260 -650 260 -520 {lab=FB}
N 320 -620 320 -480 {lab=out1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -650 0 0 {name=M1C W=7 L=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 520 -680 520 -740 {lab=tail}
N 520 -650 550 -650 {lab=tail}
N 550 -650 550 -740 {lab=tail}
N 480 -650 460 -650 {lab=FB}
N 460 -650 460 -520 {lab=FB}
N 520 -620 520 -480 {lab=out1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -650 0 0 {name=M1D W=7 L=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 720 -680 720 -740 {lab=tail}
N 720 -650 750 -650 {lab=tail}
N 750 -650 750 -740 {lab=tail}
N 680 -650 660 -650 {lab=FB}
N 660 -650 660 -520 {lab=FB}
N 720 -620 720 -480 {lab=out1}
N 120 -480 720 -480 {lab=out1}
T {M1A to M1D four units of two,
112 um2 a side for offset
and flicker noise} 160 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -40 -400 0 0 {name=RX L=363 mult=1 model=res_high_po_0p35 spiceprefix=X}
T {405 kohm, first-stage gain
near 12 for PSRR, p1 kept
above 25 kHz} -165 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} -60 -400 0 0 {name=l1 sig_type=std_logic lab=GND}
N -180 -480 -180 -230 {lab=diode}
N -180 -450 -40 -450 {lab=diode}
N -40 -450 -40 -430 {lab=diode}
N -40 -370 -40 -350 {lab=out1}
N -40 -350 120 -350 {lab=out1}
N 120 -480 120 -260 {lab=out1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -900 -160 0 0 {name=M3A W=8 L=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N -880 -190 -880 -230 {lab=diode}
N -920 -160 -940 -160 {lab=diode}
N -940 -160 -940 -230 {lab=diode}
N -880 -130 -880 -100 {lab=GND}
N -880 -160 -850 -160 {lab=GND}
N -850 -160 -850 -100 {lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -700 -160 0 0 {name=M3B W=8 L=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N -680 -190 -680 -230 {lab=diode}
N -720 -160 -740 -160 {lab=diode}
N -740 -160 -740 -230 {lab=diode}
N -680 -130 -680 -100 {lab=GND}
N -680 -160 -650 -160 {lab=GND}
N -650 -160 -650 -100 {lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -500 -160 0 0 {name=M3C W=8 L=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N -480 -190 -480 -230 {lab=diode}
N -520 -160 -540 -160 {lab=diode}
N -540 -160 -540 -230 {lab=diode}
N -480 -130 -480 -100 {lab=GND}
N -480 -160 -450 -160 {lab=GND}
N -450 -160 -450 -100 {lab=GND}
T {M3A to M3C three units of two, L 4
for matching and noise; W 8 sets the
diode level against the second stage's
gate level, PG margin at ss_cold
against GATE's hold at release} -960 -80 0 0 0.2 0.2 {}
N -940 -230 460 -230 {lab=diode}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -160 0 0 {name=M4A W=8 L=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 120 -190 120 -260 {lab=out1}
N 80 -160 60 -160 {lab=diode}
N 60 -160 60 -230 {lab=diode}
N 120 -130 120 -100 {lab=GND}
N 120 -160 150 -160 {lab=GND}
N 150 -160 150 -100 {lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -160 0 0 {name=M4B W=8 L=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 320 -190 320 -260 {lab=out1}
N 280 -160 260 -160 {lab=diode}
N 260 -160 260 -230 {lab=diode}
N 320 -130 320 -100 {lab=GND}
N 320 -160 350 -160 {lab=GND}
N 350 -160 350 -100 {lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -160 0 0 {name=M4C W=8 L=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 520 -190 520 -260 {lab=out1}
N 480 -160 460 -160 {lab=diode}
N 460 -160 460 -230 {lab=diode}
N 520 -130 520 -100 {lab=GND}
N 520 -160 550 -160 {lab=GND}
N 550 -160 550 -100 {lab=GND}
T {M4A to M4C matched to the diode} 160 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -160 0 0 {name=MCL W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {holds GATE at VIN
until release} 760 -40 0 0 0.2 0.2 {}
N 820 -190 820 -260 {lab=out1}
N 780 -160 760 -160 {lab=SS_RELB_H}
C {lab_pin.sym} 760 -160 0 0 {name=l2 sig_type=std_logic lab=SS_RELB_H}
N 820 -130 820 -100 {lab=GND}
N 820 -160 850 -160 {lab=GND}
N 850 -160 850 -100 {lab=GND}
N 120 -260 1000 -260 {lab=out1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -320 0 0 {name=CC model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
T {0.30 pF for about 5 MHz of GBW;
0.54 pF cost 9 deg of margin
and 5 dB of PSRR at 100 kHz} 1120 -350 0 0 0.2 0.2 {}
N 1000 -290 1000 -160 {lab=out1}
N 1000 -390 1000 -350 {lab=zero}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 -420 2 0 {name=RZ L=18 mult=1 model=res_high_po_0p35 spiceprefix=X}
T {20 kohm nulling resistor,
zero into the left half plane} 1090 -440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -420 2 0 {name=l3 sig_type=std_logic lab=GND}
N 1000 -450 1000 -480 {lab=GATE}
N 1000 -480 1300 -480 {lab=GATE}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 -160 0 0 {name=M5 W=5 L=2 nf=1 mult=44 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {22 uA at mid-load,
L 2 so GATE follows VIN} 1060 -40 0 0 0.2 0.2 {}
N 1000 -160 1080 -160 {lab=out1}
N 1120 -190 1120 -300 {lab=GATE}
N 1120 -300 1300 -300 {lab=GATE}
N 1120 -130 1120 -100 {lab=GND}
N 1120 -160 1150 -160 {lab=GND}
N 1150 -160 1150 -100 {lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 -800 2 0 {name=RL L=41.7 mult=1 model=res_high_po_0p35 spiceprefix=X}
T {47 kohm load,
GATE follows VIN for PSRR} 1150 -750 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 -800 2 0 {name=l4 sig_type=std_logic lab=GND}
N 1300 -830 1300 -900 {lab=VIN}
N 1300 -770 1300 -300 {lab=GATE}
N 1300 -600 1550 -600 {lab=GATE}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1450 -870 0 0 {name=MPU W=5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {pass off while disabled} 1490 -820 0 0 0.2 0.2 {}
N 1470 -870 1500 -870 {lab=VIN}
N 1500 -870 1500 -900 {lab=VIN}
N 1430 -870 1400 -870 {lab=EN_H}
C {lab_pin.sym} 1400 -870 0 0 {name=l5 sig_type=std_logic lab=EN_H}
N 1470 -840 1470 -700 {lab=GATE}
N 1470 -700 1300 -700 {lab=GATE}
C {lab_wire.sym} -700 -740 0 0 {name=l6 sig_type=std_logic lab=tail}
C {lab_wire.sym} -300 -480 0 0 {name=l7 sig_type=std_logic lab=diode}
C {lab_wire.sym} 920 -260 0 0 {name=l8 sig_type=std_logic lab=out1}
C {lab_wire.sym} 1000 -370 0 1 {name=l9 sig_type=std_logic lab=zero}
