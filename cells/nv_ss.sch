v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nv_ss  Soft-start ramp on a MIM capacitor} 0 -260 0 0 0.6 0.6 {}
T {Typed out by tools/schematic.py from cells/src/nv_ss.spice. Edit the source, not this file.} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VIN}
C {iopin.sym} -200 40 0 0 {name=p1 lab=GND}
C {iopin.sym} -200 80 0 0 {name=p2 lab=IB_SS}
C {iopin.sym} -200 120 0 0 {name=p3 lab=VREF}
C {iopin.sym} -200 160 0 0 {name=p4 lab=EN_H}
C {iopin.sym} -200 200 0 0 {name=p5 lab=SS_REL_H}
C {iopin.sym} -200 240 0 0 {name=p6 lab=SS_RELB_H}
C {iopin.sym} -200 280 0 0 {name=p7 lab=FB}
C {iopin.sym} -200 320 0 0 {name=p8 lab=VSS}
C {iopin.sym} -200 360 0 0 {name=p9 lab=GATE}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=MDIODE W=1 L=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l10 sig_type=std_logic lab=IB_SS}
C {lab_pin.sym} 180 0 0 1 {name=l11 sig_type=std_logic lab=IB_SS}
C {lab_pin.sym} 220 -30 0 0 {name=l12 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 220 0 0 0 {name=l13 sig_type=std_logic lab=VIN}
T {spread the ramp 2.7 to 1 between ss_cold and ff_hot.: eight units at 125 nA, low Vsg} 240 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 0 0 0 {name=MBIAS W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l14 sig_type=std_logic lab=tail_bias}
C {lab_pin.sym} 500 0 0 1 {name=l15 sig_type=std_logic lab=IB_SS}
C {lab_pin.sym} 540 -30 0 0 {name=l16 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 540 0 0 0 {name=l17 sig_type=std_logic lab=VIN}
T {spread the ramp 2.7 to 1 between ss_cold and ff_hot.: 125 nA into the tail diode} 560 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 0 0 0 {name=MTDIODE W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l18 sig_type=std_logic lab=tail_bias}
C {lab_pin.sym} 820 0 0 1 {name=l19 sig_type=std_logic lab=tail_bias}
C {lab_pin.sym} 860 30 0 0 {name=l20 sig_type=std_logic lab=GND}
C {lab_pin.sym} 860 0 0 0 {name=l21 sig_type=std_logic lab=GND}
T {spread the ramp 2.7 to 1 between ss_cold and ff_hot.: tail mirror diode} 880 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 0 0 0 {name=MTAIL W=1 L=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 0 {name=l22 sig_type=std_logic lab=ota_tail}
C {lab_pin.sym} 1140 0 0 1 {name=l23 sig_type=std_logic lab=tail_bias}
C {lab_pin.sym} 1180 30 0 0 {name=l24 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1180 0 0 0 {name=l25 sig_type=std_logic lab=GND}
T {spread the ramp 2.7 to 1 between ss_cold and ff_hot.: 250 nA tail} 1200 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 0 0 0 {name=MINREF W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l26 sig_type=std_logic lab=ota_out}
C {lab_pin.sym} 1460 0 0 1 {name=l27 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1500 30 0 0 {name=l28 sig_type=std_logic lab=ota_tail}
C {lab_pin.sym} 1500 0 0 0 {name=l29 sig_type=std_logic lab=GND}
T {spread the ramp 2.7 to 1 between ss_cold and ff_hot.: NMOS pair at the 1.2 V common mode} 1520 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 0 0 0 {name=MINRES W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l30 sig_type=std_logic lab=ota_diode}
C {lab_pin.sym} 1780 0 0 1 {name=l31 sig_type=std_logic lab=vi_res}
C {lab_pin.sym} 1820 30 0 0 {name=l32 sig_type=std_logic lab=ota_tail}
C {lab_pin.sym} 1820 0 0 0 {name=l33 sig_type=std_logic lab=GND}
T {spread the ramp 2.7 to 1 between ss_cold and ff_hot.: matched to the VREF side} 1840 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 220 0 0 {name=MLDIODE W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 250 0 0 {name=l34 sig_type=std_logic lab=ota_diode}
C {lab_pin.sym} 180 220 0 1 {name=l35 sig_type=std_logic lab=ota_diode}
C {lab_pin.sym} 220 190 0 0 {name=l36 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 220 220 0 0 {name=l37 sig_type=std_logic lab=VIN}
T {spread the ramp 2.7 to 1 between ss_cold and ff_hot.: PMOS mirror load} 240 260 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 220 0 0 {name=MLOUT W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 250 0 0 {name=l38 sig_type=std_logic lab=ota_out}
C {lab_pin.sym} 500 220 0 1 {name=l39 sig_type=std_logic lab=ota_diode}
C {lab_pin.sym} 540 190 0 0 {name=l40 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 540 220 0 0 {name=l41 sig_type=std_logic lab=VIN}
T {spread the ramp 2.7 to 1 between ss_cold and ff_hot.: matches the load diode} 560 260 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 220 0 0 {name=MVI W=1 L=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 250 0 0 {name=l42 sig_type=std_logic lab=vi_res}
C {lab_pin.sym} 820 220 0 1 {name=l43 sig_type=std_logic lab=ota_out}
C {lab_pin.sym} 860 190 0 0 {name=l44 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 860 220 0 0 {name=l45 sig_type=std_logic lab=VIN}
T {spread the ramp 2.7 to 1 between ss_cold and ff_hot.: eight units at 133 nA, the ramp stack's unit} 880 260 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 220 0 0 {name=CMILLER W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1160 190 0 1 {name=l46 sig_type=std_logic lab=ota_out}
C {lab_pin.sym} 1160 250 0 0 {name=l47 sig_type=std_logic lab=vi_res}
T {spread the ramp 2.7 to 1 between ss_cold and ff_hot.: 0.54 pF, splits the two poles of the V to I loop} 1200 260 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1480 220 0 0 {name=RVI1 L=128 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1480 250 0 0 {name=l48 sig_type=std_logic lab=vi_res}
C {lab_pin.sym} 1480 190 0 1 {name=l49 sig_type=std_logic lab=vi_res_1}
C {lab_pin.sym} 1460 220 0 1 {name=l50 sig_type=std_logic lab=GND}
T {spread the ramp 2.7 to 1 between ss_cold and ff_hot.: 125 kohm unit, 1.125 Mohm in all, 1.07 uA} 1520 260 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 220 0 0 {name=RVI2 L=128 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1800 250 0 0 {name=l51 sig_type=std_logic lab=vi_res_1}
C {lab_pin.sym} 1800 190 0 1 {name=l52 sig_type=std_logic lab=vi_res_2}
C {lab_pin.sym} 1780 220 0 1 {name=l53 sig_type=std_logic lab=GND}
T {spread the ramp 2.7 to 1 between ss_cold and ff_hot.: same unit} 1840 260 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 440 0 0 {name=RVI3 L=128 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 200 470 0 0 {name=l54 sig_type=std_logic lab=vi_res_2}
C {lab_pin.sym} 200 410 0 1 {name=l55 sig_type=std_logic lab=vi_res_3}
C {lab_pin.sym} 180 440 0 1 {name=l56 sig_type=std_logic lab=GND}
T {spread the ramp 2.7 to 1 between ss_cold and ff_hot.: same unit} 240 480 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 440 0 0 {name=RVI4 L=128 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 520 470 0 0 {name=l57 sig_type=std_logic lab=vi_res_3}
C {lab_pin.sym} 520 410 0 1 {name=l58 sig_type=std_logic lab=vi_res_4}
C {lab_pin.sym} 500 440 0 1 {name=l59 sig_type=std_logic lab=GND}
T {spread the ramp 2.7 to 1 between ss_cold and ff_hot.: same unit} 560 480 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 440 0 0 {name=RVI5 L=128 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 840 470 0 0 {name=l60 sig_type=std_logic lab=vi_res_4}
C {lab_pin.sym} 840 410 0 1 {name=l61 sig_type=std_logic lab=vi_res_5}
C {lab_pin.sym} 820 440 0 1 {name=l62 sig_type=std_logic lab=GND}
T {spread the ramp 2.7 to 1 between ss_cold and ff_hot.: same unit} 880 480 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1160 440 0 0 {name=RVI6 L=128 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1160 470 0 0 {name=l63 sig_type=std_logic lab=vi_res_5}
C {lab_pin.sym} 1160 410 0 1 {name=l64 sig_type=std_logic lab=vi_res_6}
C {lab_pin.sym} 1140 440 0 1 {name=l65 sig_type=std_logic lab=GND}
T {spread the ramp 2.7 to 1 between ss_cold and ff_hot.: same unit} 1200 480 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1480 440 0 0 {name=RVI7 L=128 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1480 470 0 0 {name=l66 sig_type=std_logic lab=vi_res_6}
C {lab_pin.sym} 1480 410 0 1 {name=l67 sig_type=std_logic lab=vi_res_7}
C {lab_pin.sym} 1460 440 0 1 {name=l68 sig_type=std_logic lab=GND}
T {spread the ramp 2.7 to 1 between ss_cold and ff_hot.: same unit} 1520 480 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 440 0 0 {name=RVI8 L=128 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1800 470 0 0 {name=l69 sig_type=std_logic lab=vi_res_7}
C {lab_pin.sym} 1800 410 0 1 {name=l70 sig_type=std_logic lab=vi_res_8}
C {lab_pin.sym} 1780 440 0 1 {name=l71 sig_type=std_logic lab=GND}
T {spread the ramp 2.7 to 1 between ss_cold and ff_hot.: same unit} 1840 480 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 660 0 0 {name=RVI9 L=128 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 200 690 0 0 {name=l72 sig_type=std_logic lab=vi_res_8}
C {lab_pin.sym} 200 630 0 1 {name=l73 sig_type=std_logic lab=GND}
C {lab_pin.sym} 180 660 0 1 {name=l74 sig_type=std_logic lab=GND}
T {spread the ramp 2.7 to 1 between ss_cold and ff_hot.: same unit} 240 700 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 660 0 0 {name=MVIOFF W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 690 0 0 {name=l75 sig_type=std_logic lab=ota_out}
C {lab_pin.sym} 500 660 0 1 {name=l76 sig_type=std_logic lab=EN_H}
C {lab_pin.sym} 540 630 0 0 {name=l77 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 540 660 0 0 {name=l78 sig_type=std_logic lab=VIN}
T {spread the ramp 2.7 to 1 between ss_cold and ff_hot.: holds the copy devices off while disabled} 560 700 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 660 0 0 {name=MGATED W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 690 0 0 {name=l79 sig_type=std_logic lab=gated}
C {lab_pin.sym} 820 660 0 1 {name=l80 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 860 630 0 0 {name=l81 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 860 660 0 0 {name=l82 sig_type=std_logic lab=VIN}
T {catch-up at release set the wake inrush peak.: throttles the ramp until the pass carries a few mA} 880 700 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 660 0 0 {name=MSTACK1 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 690 0 0 {name=l83 sig_type=std_logic lab=stack_1}
C {lab_pin.sym} 1140 660 0 1 {name=l84 sig_type=std_logic lab=ota_out}
C {lab_pin.sym} 1180 630 0 0 {name=l85 sig_type=std_logic lab=gated}
C {lab_pin.sym} 1180 660 0 0 {name=l86 sig_type=std_logic lab=VIN}
T {catch-up at release set the wake inrush peak.: five units in series, I_ss = I_VI/40} 1200 700 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 660 0 0 {name=MSTACK2 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1500 690 0 0 {name=l87 sig_type=std_logic lab=stack_2}
C {lab_pin.sym} 1460 660 0 1 {name=l88 sig_type=std_logic lab=ota_out}
C {lab_pin.sym} 1500 630 0 0 {name=l89 sig_type=std_logic lab=stack_1}
C {lab_pin.sym} 1500 660 0 0 {name=l90 sig_type=std_logic lab=VIN}
T {catch-up at release set the wake inrush peak.: same unit} 1520 700 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 660 0 0 {name=MSTACK3 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 690 0 0 {name=l91 sig_type=std_logic lab=stack_3}
C {lab_pin.sym} 1780 660 0 1 {name=l92 sig_type=std_logic lab=ota_out}
C {lab_pin.sym} 1820 630 0 0 {name=l93 sig_type=std_logic lab=stack_2}
C {lab_pin.sym} 1820 660 0 0 {name=l94 sig_type=std_logic lab=VIN}
T {catch-up at release set the wake inrush peak.: same unit} 1840 700 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 880 0 0 {name=MSTACK4 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 910 0 0 {name=l95 sig_type=std_logic lab=stack_4}
C {lab_pin.sym} 180 880 0 1 {name=l96 sig_type=std_logic lab=ota_out}
C {lab_pin.sym} 220 850 0 0 {name=l97 sig_type=std_logic lab=stack_3}
C {lab_pin.sym} 220 880 0 0 {name=l98 sig_type=std_logic lab=VIN}
T {catch-up at release set the wake inrush peak.: same unit} 240 920 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 880 0 0 {name=MSTACK5 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 910 0 0 {name=l99 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 500 880 0 1 {name=l100 sig_type=std_logic lab=ota_out}
C {lab_pin.sym} 540 850 0 0 {name=l101 sig_type=std_logic lab=stack_4}
C {lab_pin.sym} 540 880 0 0 {name=l102 sig_type=std_logic lab=VIN}
T {catch-up at release set the wake inrush peak.: same unit} 560 920 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 880 0 0 {name=MLEAK1 W=1 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 910 0 0 {name=l103 sig_type=std_logic lab=leak_1}
C {lab_pin.sym} 820 880 0 1 {name=l104 sig_type=std_logic lab=ota_out}
C {lab_pin.sym} 860 850 0 0 {name=l105 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 860 880 0 0 {name=l106 sig_type=std_logic lab=VIN}
T {offset in the off direction still moves on: twelve L 16 units in series, I_VI/384} 880 920 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 880 0 0 {name=MLEAK2 W=1 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 910 0 0 {name=l107 sig_type=std_logic lab=leak_2}
C {lab_pin.sym} 1140 880 0 1 {name=l108 sig_type=std_logic lab=ota_out}
C {lab_pin.sym} 1180 850 0 0 {name=l109 sig_type=std_logic lab=leak_1}
C {lab_pin.sym} 1180 880 0 0 {name=l110 sig_type=std_logic lab=VIN}
T {offset in the off direction still moves on: same unit} 1200 920 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 880 0 0 {name=MLEAK3 W=1 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1500 910 0 0 {name=l111 sig_type=std_logic lab=leak_3}
C {lab_pin.sym} 1460 880 0 1 {name=l112 sig_type=std_logic lab=ota_out}
C {lab_pin.sym} 1500 850 0 0 {name=l113 sig_type=std_logic lab=leak_2}
C {lab_pin.sym} 1500 880 0 0 {name=l114 sig_type=std_logic lab=VIN}
T {offset in the off direction still moves on: same unit} 1520 920 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 880 0 0 {name=MLEAK4 W=1 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 910 0 0 {name=l115 sig_type=std_logic lab=leak_4}
C {lab_pin.sym} 1780 880 0 1 {name=l116 sig_type=std_logic lab=ota_out}
C {lab_pin.sym} 1820 850 0 0 {name=l117 sig_type=std_logic lab=leak_3}
C {lab_pin.sym} 1820 880 0 0 {name=l118 sig_type=std_logic lab=VIN}
T {offset in the off direction still moves on: same unit} 1840 920 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1100 0 0 {name=MLEAK5 W=1 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 1130 0 0 {name=l119 sig_type=std_logic lab=leak_5}
C {lab_pin.sym} 180 1100 0 1 {name=l120 sig_type=std_logic lab=ota_out}
C {lab_pin.sym} 220 1070 0 0 {name=l121 sig_type=std_logic lab=leak_4}
C {lab_pin.sym} 220 1100 0 0 {name=l122 sig_type=std_logic lab=VIN}
T {offset in the off direction still moves on: same unit} 240 1140 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 1100 0 0 {name=MLEAK6 W=1 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 1130 0 0 {name=l123 sig_type=std_logic lab=leak_6}
C {lab_pin.sym} 500 1100 0 1 {name=l124 sig_type=std_logic lab=ota_out}
C {lab_pin.sym} 540 1070 0 0 {name=l125 sig_type=std_logic lab=leak_5}
C {lab_pin.sym} 540 1100 0 0 {name=l126 sig_type=std_logic lab=VIN}
T {offset in the off direction still moves on: same unit} 560 1140 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 1100 0 0 {name=MLEAK7 W=1 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 1130 0 0 {name=l127 sig_type=std_logic lab=leak_7}
C {lab_pin.sym} 820 1100 0 1 {name=l128 sig_type=std_logic lab=ota_out}
C {lab_pin.sym} 860 1070 0 0 {name=l129 sig_type=std_logic lab=leak_6}
C {lab_pin.sym} 860 1100 0 0 {name=l130 sig_type=std_logic lab=VIN}
T {offset in the off direction still moves on: same unit} 880 1140 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 1100 0 0 {name=MLEAK8 W=1 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 1130 0 0 {name=l131 sig_type=std_logic lab=leak_8}
C {lab_pin.sym} 1140 1100 0 1 {name=l132 sig_type=std_logic lab=ota_out}
C {lab_pin.sym} 1180 1070 0 0 {name=l133 sig_type=std_logic lab=leak_7}
C {lab_pin.sym} 1180 1100 0 0 {name=l134 sig_type=std_logic lab=VIN}
T {offset in the off direction still moves on: same unit} 1200 1140 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 1100 0 0 {name=MLEAK9 W=1 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1500 1130 0 0 {name=l135 sig_type=std_logic lab=leak_9}
C {lab_pin.sym} 1460 1100 0 1 {name=l136 sig_type=std_logic lab=ota_out}
C {lab_pin.sym} 1500 1070 0 0 {name=l137 sig_type=std_logic lab=leak_8}
C {lab_pin.sym} 1500 1100 0 0 {name=l138 sig_type=std_logic lab=VIN}
T {offset in the off direction still moves on: same unit} 1520 1140 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 1100 0 0 {name=MLEAK10 W=1 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 1130 0 0 {name=l139 sig_type=std_logic lab=leak_10}
C {lab_pin.sym} 1780 1100 0 1 {name=l140 sig_type=std_logic lab=ota_out}
C {lab_pin.sym} 1820 1070 0 0 {name=l141 sig_type=std_logic lab=leak_9}
C {lab_pin.sym} 1820 1100 0 0 {name=l142 sig_type=std_logic lab=VIN}
T {offset in the off direction still moves on: same unit} 1840 1140 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1320 0 0 {name=MLEAK11 W=1 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 1350 0 0 {name=l143 sig_type=std_logic lab=leak_11}
C {lab_pin.sym} 180 1320 0 1 {name=l144 sig_type=std_logic lab=ota_out}
C {lab_pin.sym} 220 1290 0 0 {name=l145 sig_type=std_logic lab=leak_10}
C {lab_pin.sym} 220 1320 0 0 {name=l146 sig_type=std_logic lab=VIN}
T {offset in the off direction still moves on: same unit} 240 1360 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 1320 0 0 {name=MLEAK12 W=1 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 1350 0 0 {name=l147 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 500 1320 0 1 {name=l148 sig_type=std_logic lab=ota_out}
C {lab_pin.sym} 540 1290 0 0 {name=l149 sig_type=std_logic lab=leak_11}
C {lab_pin.sym} 540 1320 0 0 {name=l150 sig_type=std_logic lab=VIN}
T {offset in the off direction still moves on: same unit} 560 1360 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 1320 0 0 {name=MDUMP W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 1290 0 0 {name=l151 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 820 1320 0 1 {name=l152 sig_type=std_logic lab=SS_RELB_H}
C {lab_pin.sym} 860 1350 0 0 {name=l153 sig_type=std_logic lab=GND}
C {lab_pin.sym} 860 1320 0 0 {name=l154 sig_type=std_logic lab=GND}
T {Current steering: sinks I_ss while tracking, FB stays clean} 880 1360 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 1320 0 0 {name=MRUNN W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 1290 0 0 {name=l155 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1140 1320 0 1 {name=l156 sig_type=std_logic lab=SS_REL_H}
C {lab_pin.sym} 1180 1350 0 0 {name=l157 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 1320 0 0 {name=l158 sig_type=std_logic lab=GND}
T {Current steering: passes I_ss with VSS low} 1200 1360 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 1320 0 0 {name=MRUNP W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1500 1350 0 0 {name=l159 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1460 1320 0 1 {name=l160 sig_type=std_logic lab=SS_RELB_H}
C {lab_pin.sym} 1500 1290 0 0 {name=l161 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1500 1320 0 0 {name=l162 sig_type=std_logic lab=VIN}
T {Current steering: passes I_ss with VSS high} 1520 1360 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1320 0 0 {name=MTRACK W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 1290 0 0 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 1320 0 1 {name=l164 sig_type=std_logic lab=SS_RELB_H}
C {lab_pin.sym} 1820 1350 0 0 {name=l165 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1820 1320 0 0 {name=l166 sig_type=std_logic lab=GND}
T {Tracking switch and capacitor: FB below 0.7 V, NMOS alone suffices} 1840 1360 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1540 0 0 {name=CSS W=30 L=30 MF=6 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 1510 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 1570 0 0 {name=l168 sig_type=std_logic lab=GND}
T {Tracking switch and capacitor: about 11 pF, 0.6 V about 450 us after release at tt} 240 1580 0 0 0.18 0.18 {}
C {capa.sym} 520 1540 0 0 {name=C_wire_vss value=20f m=1}
C {lab_pin.sym} 520 1510 0 1 {name=l169 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 1570 0 0 {name=l170 sig_type=std_logic lab=GND}
T {Tracking switch and capacitor:} 560 1580 0 0 0.18 0.18 {}
