v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nv_bias  Cascoded beta-multiplier bias with start-up and enable} 0 -260 0 0 0.6 0.6 {}
T {Typed out by tools/schematic.py from cells/src/nv_bias.spice. Edit the source, not this file.} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VIN}
C {iopin.sym} -200 40 0 0 {name=p1 lab=GND}
C {iopin.sym} -200 80 0 0 {name=p2 lab=EN_H}
C {iopin.sym} -200 120 0 0 {name=p3 lab=ENB_H}
C {iopin.sym} -200 160 0 0 {name=p4 lab=IB_EA}
C {iopin.sym} -200 200 0 0 {name=p5 lab=IB_GMZ}
C {iopin.sym} -200 240 0 0 {name=p6 lab=IB_PG}
C {iopin.sym} -200 280 0 0 {name=p7 lab=IB_SS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=MN1 W=5 L=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l8 sig_type=std_logic lab=nmos_gate}
C {lab_pin.sym} 180 0 0 1 {name=l9 sig_type=std_logic lab=nmos_gate}
C {lab_pin.sym} 220 30 0 0 {name=l10 sig_type=std_logic lab=GND}
C {lab_pin.sym} 220 0 0 0 {name=l11 sig_type=std_logic lab=GND}
T {Cascode each device whose drain would follow VIN: two 1 uA units, weak inversion} 240 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 0 0 0 {name=MN2 W=5 L=2 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l12 sig_type=std_logic lab=n2_drain}
C {lab_pin.sym} 500 0 0 1 {name=l13 sig_type=std_logic lab=nmos_gate}
C {lab_pin.sym} 540 30 0 0 {name=l14 sig_type=std_logic lab=degen}
C {lab_pin.sym} 540 0 0 0 {name=l15 sig_type=std_logic lab=GND}
T {Cascode each device whose drain would follow VIN: K = 8, about 80 mV across R1} 560 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 0 0 0 {name=MCASN2 W=5 L=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l16 sig_type=std_logic lab=pmos_cascode}
C {lab_pin.sym} 820 0 0 1 {name=l17 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 860 30 0 0 {name=l18 sig_type=std_logic lab=n2_drain}
C {lab_pin.sym} 860 0 0 0 {name=l19 sig_type=std_logic lab=GND}
T {Cascode each device whose drain would follow VIN: gate on sink_gate, n2_drain near 0.35 V} 880 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 0 0 0 {name=MP3 W=6 L=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 30 0 0 {name=l20 sig_type=std_logic lab=p3_drain}
C {lab_pin.sym} 1140 0 0 1 {name=l21 sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 1180 -30 0 0 {name=l22 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1180 0 0 0 {name=l23 sig_type=std_logic lab=VIN}
T {Cascode each device whose drain would follow VIN: low overdrive, leaves room for cascodes at 2.4 V} 1200 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 0 0 0 {name=MCASP3 W=6 L=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1500 30 0 0 {name=l24 sig_type=std_logic lab=nmos_gate}
C {lab_pin.sym} 1460 0 0 1 {name=l25 sig_type=std_logic lab=pmos_cascode}
C {lab_pin.sym} 1500 -30 0 0 {name=l26 sig_type=std_logic lab=p3_drain}
C {lab_pin.sym} 1500 0 0 0 {name=l27 sig_type=std_logic lab=VIN}
T {Cascode each device whose drain would follow VIN: wide, low Vsg} 1520 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 0 0 0 {name=MP4 W=6 L=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l28 sig_type=std_logic lab=p4_drain}
C {lab_pin.sym} 1780 0 0 1 {name=l29 sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 1820 -30 0 0 {name=l30 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1820 0 0 0 {name=l31 sig_type=std_logic lab=VIN}
T {Cascode each device whose drain would follow VIN: matches XMP3} 1840 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 220 0 0 {name=MCASP4 W=6 L=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 250 0 0 {name=l32 sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 180 220 0 1 {name=l33 sig_type=std_logic lab=pmos_cascode}
C {lab_pin.sym} 220 190 0 0 {name=l34 sig_type=std_logic lab=p4_drain}
C {lab_pin.sym} 220 220 0 0 {name=l35 sig_type=std_logic lab=VIN}
T {Cascode each device whose drain would follow VIN: matches XMCASP3} 240 260 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 220 0 0 {name=R2 L=190 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 520 250 0 0 {name=l36 sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 520 190 0 1 {name=l37 sig_type=std_logic lab=pmos_cascode}
C {lab_pin.sym} 500 220 0 1 {name=l38 sig_type=std_logic lab=GND}
T {Cascode each device whose drain would follow VIN: 190 kohm, 0.38 V at tt} 560 260 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 840 220 0 0 {name=R1 L=86 mult=1 model=res_high_po_0p69 spiceprefix=X}
C {lab_pin.sym} 840 250 0 0 {name=l39 sig_type=std_logic lab=degen}
C {lab_pin.sym} 840 190 0 1 {name=l40 sig_type=std_logic lab=GND}
C {lab_pin.sym} 820 220 0 1 {name=l41 sig_type=std_logic lab=GND}
T {Cascode each device whose drain would follow VIN: 2 uA a branch at tt} 880 260 0 0 0.18 0.18 {}
C {capa.sym} 1160 220 0 0 {name=C_wire_nmos_gate value=10f m=1}
C {lab_pin.sym} 1160 190 0 1 {name=l42 sig_type=std_logic lab=nmos_gate}
C {lab_pin.sym} 1160 250 0 0 {name=l43 sig_type=std_logic lab=GND}
T {Cascode each device whose drain would follow VIN:} 1200 260 0 0 0.18 0.18 {}
C {capa.sym} 1480 220 0 0 {name=C_wire_pmos_gate value=20f m=1}
C {lab_pin.sym} 1480 190 0 1 {name=l44 sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 1480 250 0 0 {name=l45 sig_type=std_logic lab=GND}
T {Cascode each device whose drain would follow VIN:} 1520 260 0 0 0.18 0.18 {}
C {capa.sym} 1800 220 0 0 {name=C_wire_pmos_cascode value=20f m=1}
C {lab_pin.sym} 1800 190 0 1 {name=l46 sig_type=std_logic lab=pmos_cascode}
C {lab_pin.sym} 1800 250 0 0 {name=l47 sig_type=std_logic lab=GND}
T {Cascode each device whose drain would follow VIN:} 1840 260 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 440 0 0 {name=MPCASBIAS W=3 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l48 sig_type=std_logic lab=nmos_cascode}
C {lab_pin.sym} 180 440 0 1 {name=l49 sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 220 410 0 0 {name=l50 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 220 440 0 0 {name=l51 sig_type=std_logic lab=VIN}
T {Bias every cascode from pmos_gate, so none can rest apart from the core: 0.5 uA, half an XMP4 unit} 240 480 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 440 0 0 {name=MNCASBIAS W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 410 0 0 {name=l52 sig_type=std_logic lab=nmos_cascode}
C {lab_pin.sym} 500 440 0 1 {name=l53 sig_type=std_logic lab=nmos_cascode}
C {lab_pin.sym} 540 470 0 0 {name=l54 sig_type=std_logic lab=GND}
C {lab_pin.sym} 540 440 0 0 {name=l55 sig_type=std_logic lab=GND}
T {Bias every cascode from pmos_gate, so none can rest apart from the core: 1.51 V at tt, output drains near 0.5 V} 560 480 0 0 0.18 0.18 {}
C {capa.sym} 840 440 0 0 {name=C_wire_nmos_cascode value=30f m=1}
C {lab_pin.sym} 840 410 0 1 {name=l56 sig_type=std_logic lab=nmos_cascode}
C {lab_pin.sym} 840 470 0 0 {name=l57 sig_type=std_logic lab=GND}
T {Bias every cascode from pmos_gate, so none can rest apart from the core:} 880 480 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 440 0 0 {name=MP5 W=6 L=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 470 0 0 {name=l58 sig_type=std_logic lab=p5_drain}
C {lab_pin.sym} 1140 440 0 1 {name=l59 sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 1180 410 0 0 {name=l60 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1180 440 0 0 {name=l61 sig_type=std_logic lab=VIN}
T {Output mirror: third leg, matches XMP3} 1200 480 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 440 0 0 {name=MCASP5 W=6 L=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1500 470 0 0 {name=l62 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 1460 440 0 1 {name=l63 sig_type=std_logic lab=pmos_cascode}
C {lab_pin.sym} 1500 410 0 0 {name=l64 sig_type=std_logic lab=p5_drain}
C {lab_pin.sym} 1500 440 0 0 {name=l65 sig_type=std_logic lab=VIN}
T {Output mirror: matches XMCASP3} 1520 480 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 440 0 0 {name=MCASSINK W=4 L=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 410 0 0 {name=l66 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 1780 440 0 1 {name=l67 sig_type=std_logic lab=nmos_cascode}
C {lab_pin.sym} 1820 470 0 0 {name=l68 sig_type=std_logic lab=sink_drain}
C {lab_pin.sym} 1820 440 0 0 {name=l69 sig_type=std_logic lab=GND}
T {Output mirror: sets XMNSINK drain equal to the outputs} 1840 480 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 660 0 0 {name=MNSINK W=1 L=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l70 sig_type=std_logic lab=sink_drain}
C {lab_pin.sym} 180 660 0 1 {name=l71 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 220 690 0 0 {name=l72 sig_type=std_logic lab=GND}
C {lab_pin.sym} 220 660 0 0 {name=l73 sig_type=std_logic lab=GND}
T {Output mirror: strong inversion, low gm/I for matching} 240 700 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 660 0 0 {name=MOUTEA W=1 L=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 630 0 0 {name=l74 sig_type=std_logic lab=ea_drain}
C {lab_pin.sym} 500 660 0 1 {name=l75 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 540 690 0 0 {name=l76 sig_type=std_logic lab=GND}
C {lab_pin.sym} 540 660 0 0 {name=l77 sig_type=std_logic lab=GND}
T {Output mirror: 2 uA} 560 700 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 660 0 0 {name=MCASEA W=4 L=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 630 0 0 {name=l78 sig_type=std_logic lab=IB_EA}
C {lab_pin.sym} 820 660 0 1 {name=l79 sig_type=std_logic lab=nmos_cascode}
C {lab_pin.sym} 860 690 0 0 {name=l80 sig_type=std_logic lab=ea_drain}
C {lab_pin.sym} 860 660 0 0 {name=l81 sig_type=std_logic lab=GND}
T {Output mirror: wide, low Vgs} 880 700 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 660 0 0 {name=MOUTGMZ W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 630 0 0 {name=l82 sig_type=std_logic lab=gmz_drain}
C {lab_pin.sym} 1140 660 0 1 {name=l83 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 1180 690 0 0 {name=l84 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1180 660 0 0 {name=l85 sig_type=std_logic lab=GND}
T {Output mirror: 1 uA} 1200 700 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 660 0 0 {name=MCASGMZ W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1500 630 0 0 {name=l86 sig_type=std_logic lab=IB_GMZ}
C {lab_pin.sym} 1460 660 0 1 {name=l87 sig_type=std_logic lab=nmos_cascode}
C {lab_pin.sym} 1500 690 0 0 {name=l88 sig_type=std_logic lab=gmz_drain}
C {lab_pin.sym} 1500 660 0 0 {name=l89 sig_type=std_logic lab=GND}
T {Output mirror: half of XMCASEA} 1520 700 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 660 0 0 {name=MOUTPG W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 630 0 0 {name=l90 sig_type=std_logic lab=pg_drain}
C {lab_pin.sym} 1780 660 0 1 {name=l91 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 1820 690 0 0 {name=l92 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1820 660 0 0 {name=l93 sig_type=std_logic lab=GND}
T {Output mirror: 1 uA} 1840 700 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 880 0 0 {name=MCASPG W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 850 0 0 {name=l94 sig_type=std_logic lab=IB_PG}
C {lab_pin.sym} 180 880 0 1 {name=l95 sig_type=std_logic lab=nmos_cascode}
C {lab_pin.sym} 220 910 0 0 {name=l96 sig_type=std_logic lab=pg_drain}
C {lab_pin.sym} 220 880 0 0 {name=l97 sig_type=std_logic lab=GND}
T {Output mirror: half of XMCASEA} 240 920 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 880 0 0 {name=MOUTSS W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 850 0 0 {name=l98 sig_type=std_logic lab=ss_drain}
C {lab_pin.sym} 500 880 0 1 {name=l99 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 540 910 0 0 {name=l100 sig_type=std_logic lab=GND}
C {lab_pin.sym} 540 880 0 0 {name=l101 sig_type=std_logic lab=GND}
T {Output mirror: 1 uA} 560 920 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 880 0 0 {name=MCASSS W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 850 0 0 {name=l102 sig_type=std_logic lab=IB_SS}
C {lab_pin.sym} 820 880 0 1 {name=l103 sig_type=std_logic lab=nmos_cascode}
C {lab_pin.sym} 860 910 0 0 {name=l104 sig_type=std_logic lab=ss_drain}
C {lab_pin.sym} 860 880 0 0 {name=l105 sig_type=std_logic lab=GND}
T {Output mirror: half of XMCASEA} 880 920 0 0 0.18 0.18 {}
C {capa.sym} 1160 880 0 0 {name=C_wire_sink_gate value=30f m=1}
C {lab_pin.sym} 1160 850 0 1 {name=l106 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 1160 910 0 0 {name=l107 sig_type=std_logic lab=GND}
T {Output mirror:} 1200 920 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 880 0 0 {name=MPOFF W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1500 910 0 0 {name=l108 sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 1460 880 0 1 {name=l109 sig_type=std_logic lab=EN_H}
C {lab_pin.sym} 1500 850 0 0 {name=l110 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1500 880 0 0 {name=l111 sig_type=std_logic lab=VIN}
T {Enable clamps: ties PMOS gates to VIN when disabled} 1520 920 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 880 0 0 {name=MNOFF W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 850 0 0 {name=l112 sig_type=std_logic lab=nmos_gate}
C {lab_pin.sym} 1780 880 0 1 {name=l113 sig_type=std_logic lab=ENB_H}
C {lab_pin.sym} 1820 910 0 0 {name=l114 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1820 880 0 0 {name=l115 sig_type=std_logic lab=GND}
T {Enable clamps: ties the core NMOS gates low} 1840 920 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1100 0 0 {name=MSOFF W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 1070 0 0 {name=l116 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 180 1100 0 1 {name=l117 sig_type=std_logic lab=ENB_H}
C {lab_pin.sym} 220 1130 0 0 {name=l118 sig_type=std_logic lab=GND}
C {lab_pin.sym} 220 1100 0 0 {name=l119 sig_type=std_logic lab=GND}
T {Enable clamps: turns every output off} 240 1140 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1100 0 0 {name=CKICK W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 520 1070 0 1 {name=l120 sig_type=std_logic lab=kick}
C {lab_pin.sym} 520 1130 0 0 {name=l121 sig_type=std_logic lab=EN_H}
T {Start-up: EN_H edge charges kick, no static current} 560 1140 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 1100 0 0 {name=MSTART W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 1070 0 0 {name=l122 sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 820 1100 0 1 {name=l123 sig_type=std_logic lab=kick}
C {lab_pin.sym} 860 1130 0 0 {name=l124 sig_type=std_logic lab=GND}
C {lab_pin.sym} 860 1100 0 0 {name=l125 sig_type=std_logic lab=GND}
T {Start-up: weak pull on PMOS gates, small overshoot} 880 1140 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 1100 0 0 {name=MSENSE W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 1070 0 0 {name=l126 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1140 1100 0 1 {name=l127 sig_type=std_logic lab=nmos_gate}
C {lab_pin.sym} 1180 1130 0 0 {name=l128 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1180 1100 0 0 {name=l129 sig_type=std_logic lab=GND}
T {Start-up: empties kick once the core runs} 1200 1140 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 1100 0 0 {name=MKOFF W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1500 1070 0 0 {name=l130 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1460 1100 0 1 {name=l131 sig_type=std_logic lab=ENB_H}
C {lab_pin.sym} 1500 1130 0 0 {name=l132 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1500 1100 0 0 {name=l133 sig_type=std_logic lab=GND}
T {Start-up: weak, so a slow ENB_H fall spares kick} 1520 1140 0 0 0.18 0.18 {}
