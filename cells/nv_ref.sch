v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nv_ref  Half-reference divider in matched poly units} 0 -260 0 0 0.6 0.6 {}
T {Typed out by tools/schematic.py from cells/src/nv_ref.spice. Edit the source, not this file.} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VREF}
C {iopin.sym} -200 40 0 0 {name=p1 lab=GND}
C {iopin.sym} -200 80 0 0 {name=p2 lab=VREFH}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 0 0 0 {name=RU1 L=260 mult=1 model=res_high_po_0p69 spiceprefix=X}
C {lab_pin.sym} 200 30 0 0 {name=l3 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 200 -30 0 1 {name=l4 sig_type=std_logic lab=upper_1}
C {lab_pin.sym} 180 0 0 1 {name=l5 sig_type=std_logic lab=GND}
T {Upper half: 128 kohm unit, 16 in all} 240 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 520 0 0 0 {name=RU2 L=260 mult=1 model=res_high_po_0p69 spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l6 sig_type=std_logic lab=upper_1}
C {lab_pin.sym} 520 -30 0 1 {name=l7 sig_type=std_logic lab=upper_2}
C {lab_pin.sym} 500 0 0 1 {name=l8 sig_type=std_logic lab=GND}
T {Upper half: same unit} 560 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 840 0 0 0 {name=RU3 L=260 mult=1 model=res_high_po_0p69 spiceprefix=X}
C {lab_pin.sym} 840 30 0 0 {name=l9 sig_type=std_logic lab=upper_2}
C {lab_pin.sym} 840 -30 0 1 {name=l10 sig_type=std_logic lab=upper_3}
C {lab_pin.sym} 820 0 0 1 {name=l11 sig_type=std_logic lab=GND}
T {Upper half: same unit} 880 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1160 0 0 0 {name=RU4 L=260 mult=1 model=res_high_po_0p69 spiceprefix=X}
C {lab_pin.sym} 1160 30 0 0 {name=l12 sig_type=std_logic lab=upper_3}
C {lab_pin.sym} 1160 -30 0 1 {name=l13 sig_type=std_logic lab=upper_4}
C {lab_pin.sym} 1140 0 0 1 {name=l14 sig_type=std_logic lab=GND}
T {Upper half: same unit} 1200 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1480 0 0 0 {name=RU5 L=260 mult=1 model=res_high_po_0p69 spiceprefix=X}
C {lab_pin.sym} 1480 30 0 0 {name=l15 sig_type=std_logic lab=upper_4}
C {lab_pin.sym} 1480 -30 0 1 {name=l16 sig_type=std_logic lab=upper_5}
C {lab_pin.sym} 1460 0 0 1 {name=l17 sig_type=std_logic lab=GND}
T {Upper half: same unit} 1520 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1800 0 0 0 {name=RU6 L=260 mult=1 model=res_high_po_0p69 spiceprefix=X}
C {lab_pin.sym} 1800 30 0 0 {name=l18 sig_type=std_logic lab=upper_5}
C {lab_pin.sym} 1800 -30 0 1 {name=l19 sig_type=std_logic lab=upper_6}
C {lab_pin.sym} 1780 0 0 1 {name=l20 sig_type=std_logic lab=GND}
T {Upper half: same unit} 1840 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 220 0 0 {name=RU7 L=260 mult=1 model=res_high_po_0p69 spiceprefix=X}
C {lab_pin.sym} 200 250 0 0 {name=l21 sig_type=std_logic lab=upper_6}
C {lab_pin.sym} 200 190 0 1 {name=l22 sig_type=std_logic lab=upper_7}
C {lab_pin.sym} 180 220 0 1 {name=l23 sig_type=std_logic lab=GND}
T {Upper half: same unit} 240 260 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 520 220 0 0 {name=RU8 L=260 mult=1 model=res_high_po_0p69 spiceprefix=X}
C {lab_pin.sym} 520 250 0 0 {name=l24 sig_type=std_logic lab=upper_7}
C {lab_pin.sym} 520 190 0 1 {name=l25 sig_type=std_logic lab=VREFH}
C {lab_pin.sym} 500 220 0 1 {name=l26 sig_type=std_logic lab=GND}
T {Upper half: same unit} 560 260 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 840 220 0 0 {name=RL1 L=260 mult=1 model=res_high_po_0p69 spiceprefix=X}
C {lab_pin.sym} 840 250 0 0 {name=l27 sig_type=std_logic lab=VREFH}
C {lab_pin.sym} 840 190 0 1 {name=l28 sig_type=std_logic lab=lower_1}
C {lab_pin.sym} 820 220 0 1 {name=l29 sig_type=std_logic lab=GND}
T {Lower half: same unit} 880 260 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1160 220 0 0 {name=RL2 L=260 mult=1 model=res_high_po_0p69 spiceprefix=X}
C {lab_pin.sym} 1160 250 0 0 {name=l30 sig_type=std_logic lab=lower_1}
C {lab_pin.sym} 1160 190 0 1 {name=l31 sig_type=std_logic lab=lower_2}
C {lab_pin.sym} 1140 220 0 1 {name=l32 sig_type=std_logic lab=GND}
T {Lower half: same unit} 1200 260 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1480 220 0 0 {name=RL3 L=260 mult=1 model=res_high_po_0p69 spiceprefix=X}
C {lab_pin.sym} 1480 250 0 0 {name=l33 sig_type=std_logic lab=lower_2}
C {lab_pin.sym} 1480 190 0 1 {name=l34 sig_type=std_logic lab=lower_3}
C {lab_pin.sym} 1460 220 0 1 {name=l35 sig_type=std_logic lab=GND}
T {Lower half: same unit} 1520 260 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1800 220 0 0 {name=RL4 L=260 mult=1 model=res_high_po_0p69 spiceprefix=X}
C {lab_pin.sym} 1800 250 0 0 {name=l36 sig_type=std_logic lab=lower_3}
C {lab_pin.sym} 1800 190 0 1 {name=l37 sig_type=std_logic lab=lower_4}
C {lab_pin.sym} 1780 220 0 1 {name=l38 sig_type=std_logic lab=GND}
T {Lower half: same unit} 1840 260 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 440 0 0 {name=RL5 L=260 mult=1 model=res_high_po_0p69 spiceprefix=X}
C {lab_pin.sym} 200 470 0 0 {name=l39 sig_type=std_logic lab=lower_4}
C {lab_pin.sym} 200 410 0 1 {name=l40 sig_type=std_logic lab=lower_5}
C {lab_pin.sym} 180 440 0 1 {name=l41 sig_type=std_logic lab=GND}
T {Lower half: same unit} 240 480 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 520 440 0 0 {name=RL6 L=260 mult=1 model=res_high_po_0p69 spiceprefix=X}
C {lab_pin.sym} 520 470 0 0 {name=l42 sig_type=std_logic lab=lower_5}
C {lab_pin.sym} 520 410 0 1 {name=l43 sig_type=std_logic lab=lower_6}
C {lab_pin.sym} 500 440 0 1 {name=l44 sig_type=std_logic lab=GND}
T {Lower half: same unit} 560 480 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 840 440 0 0 {name=RL7 L=260 mult=1 model=res_high_po_0p69 spiceprefix=X}
C {lab_pin.sym} 840 470 0 0 {name=l45 sig_type=std_logic lab=lower_6}
C {lab_pin.sym} 840 410 0 1 {name=l46 sig_type=std_logic lab=lower_7}
C {lab_pin.sym} 820 440 0 1 {name=l47 sig_type=std_logic lab=GND}
T {Lower half: same unit} 880 480 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1160 440 0 0 {name=RL8 L=260 mult=1 model=res_high_po_0p69 spiceprefix=X}
C {lab_pin.sym} 1160 470 0 0 {name=l48 sig_type=std_logic lab=lower_7}
C {lab_pin.sym} 1160 410 0 1 {name=l49 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1140 440 0 1 {name=l50 sig_type=std_logic lab=GND}
T {Lower half: same unit} 1200 480 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 440 0 0 {name=CF W=140 L=140 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1480 410 0 1 {name=l51 sig_type=std_logic lab=VREFH}
C {lab_pin.sym} 1480 470 0 0 {name=l52 sig_type=std_logic lab=GND}
T {Noise filter: 39 pF, 8 kHz with the 0.5 Mohm source, cuts the divider's thermal noise at VOUT} 1520 480 0 0 0.18 0.18 {}
C {capa.sym} 1800 440 0 0 {name=C_wire_vrefh value=20f m=1}
C {lab_pin.sym} 1800 410 0 1 {name=l53 sig_type=std_logic lab=VREFH}
C {lab_pin.sym} 1800 470 0 0 {name=l54 sig_type=std_logic lab=GND}
T {Wire load: VREFH route to the amplifier} 1840 480 0 0 0.18 0.18 {}
