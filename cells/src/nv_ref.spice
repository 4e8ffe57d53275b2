* ======================================================================
* nv_ref.spice  Half-reference divider in matched poly units
* ======================================================================
.subckt nv_ref VREF GND VREFH

* ----------------------------------------------------------------------
* Upper half
* ----------------------------------------------------------------------
XRU1     VREF      upper_1   GND sky130_fd_pr__res_high_po_0p69 L=260 mult=1 ; 128 kohm unit, 16 in all
XRU2     upper_1   upper_2   GND sky130_fd_pr__res_high_po_0p69 L=260 mult=1 ; same unit
XRU3     upper_2   upper_3   GND sky130_fd_pr__res_high_po_0p69 L=260 mult=1 ; same unit
XRU4     upper_3   upper_4   GND sky130_fd_pr__res_high_po_0p69 L=260 mult=1 ; same unit
XRU5     upper_4   upper_5   GND sky130_fd_pr__res_high_po_0p69 L=260 mult=1 ; same unit
XRU6     upper_5   upper_6   GND sky130_fd_pr__res_high_po_0p69 L=260 mult=1 ; same unit
XRU7     upper_6   upper_7   GND sky130_fd_pr__res_high_po_0p69 L=260 mult=1 ; same unit
XRU8     upper_7   VREFH     GND sky130_fd_pr__res_high_po_0p69 L=260 mult=1 ; same unit

* ----------------------------------------------------------------------
* Lower half
* ----------------------------------------------------------------------
XRL1     VREFH     lower_1   GND sky130_fd_pr__res_high_po_0p69 L=260 mult=1 ; same unit
XRL2     lower_1   lower_2   GND sky130_fd_pr__res_high_po_0p69 L=260 mult=1 ; same unit
XRL3     lower_2   lower_3   GND sky130_fd_pr__res_high_po_0p69 L=260 mult=1 ; same unit
XRL4     lower_3   lower_4   GND sky130_fd_pr__res_high_po_0p69 L=260 mult=1 ; same unit
XRL5     lower_4   lower_5   GND sky130_fd_pr__res_high_po_0p69 L=260 mult=1 ; same unit
XRL6     lower_5   lower_6   GND sky130_fd_pr__res_high_po_0p69 L=260 mult=1 ; same unit
XRL7     lower_6   lower_7   GND sky130_fd_pr__res_high_po_0p69 L=260 mult=1 ; same unit
XRL8     lower_7   GND       GND sky130_fd_pr__res_high_po_0p69 L=260 mult=1 ; same unit

* ----------------------------------------------------------------------
* Noise filter
* ----------------------------------------------------------------------
XCF      VREFH     GND       sky130_fd_pr__cap_mim_m3_1 W=140 L=140 MF=1 ; 39 pF, 8 kHz with the 0.5 Mohm source, cuts the divider's thermal noise at VOUT

* ----------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------
C_wire_vrefh VREFH GND 20f ; VREFH route to the amplifier
.ends
