* ======================================================================
* nv_ss.spice  Soft-start ramp on a MIM capacitor
* ======================================================================
.subckt nv_ss VIN GND IB_SS VREF EN_H SS_REL_H SS_RELB_H FB VSS GATE

* ----------------------------------------------------------------------
* Reference current, VREF across a poly resistor
* ----------------------------------------------------------------------
* Take I_ss from VREF/R_VI rather than from the beta multiplier, so the
* ramp time spreads with R C alone. The PTAT rise of the bias current
* spread the ramp 2.7 to 1 between ss_cold and ff_hot.
XMDIODE  IB_SS     IB_SS     VIN       VIN sky130_fd_pr__pfet_g5v0d10v5 W=1    L=4   nf=1 mult=8  ; eight units at 125 nA, low Vsg
XMBIAS   tail_bias IB_SS     VIN       VIN sky130_fd_pr__pfet_g5v0d10v5 W=1    L=4   nf=1 mult=1  ; 125 nA into the tail diode
XMTDIODE tail_bias tail_bias GND       GND sky130_fd_pr__nfet_g5v0d10v5 W=1    L=8   nf=1 mult=1  ; tail mirror diode
XMTAIL   ota_tail  tail_bias GND       GND sky130_fd_pr__nfet_g5v0d10v5 W=1    L=8   nf=1 mult=2  ; 250 nA tail
XMINREF  ota_out   VREF      ota_tail  GND sky130_fd_pr__nfet_g5v0d10v5 W=4    L=2   nf=1 mult=1  ; NMOS pair at the 1.2 V common mode
XMINRES  ota_diode vi_res    ota_tail  GND sky130_fd_pr__nfet_g5v0d10v5 W=4    L=2   nf=1 mult=1  ; matched to the VREF side
XMLDIODE ota_diode ota_diode VIN       VIN sky130_fd_pr__pfet_g5v0d10v5 W=1    L=4   nf=1 mult=1  ; PMOS mirror load
XMLOUT   ota_out   ota_diode VIN       VIN sky130_fd_pr__pfet_g5v0d10v5 W=1    L=4   nf=1 mult=1  ; matches the load diode
XMVI     vi_res    ota_out   VIN       VIN sky130_fd_pr__pfet_g5v0d10v5 W=1    L=4   nf=1 mult=8  ; eight units at 133 nA, the ramp stack's unit
XCMILLER ota_out   vi_res                  sky130_fd_pr__cap_mim_m3_1     W=16   L=16  MF=1    ; 0.54 pF, splits the two poles of the V to I loop
XRVI1    vi_res    vi_res_1  GND           sky130_fd_pr__res_high_po_0p35 L=128 mult=1        ; 125 kohm unit, 1.125 Mohm in all, 1.07 uA
XRVI2    vi_res_1  vi_res_2  GND           sky130_fd_pr__res_high_po_0p35 L=128 mult=1        ; same unit
XRVI3    vi_res_2  vi_res_3  GND           sky130_fd_pr__res_high_po_0p35 L=128 mult=1        ; same unit
XRVI4    vi_res_3  vi_res_4  GND           sky130_fd_pr__res_high_po_0p35 L=128 mult=1        ; same unit
XRVI5    vi_res_4  vi_res_5  GND           sky130_fd_pr__res_high_po_0p35 L=128 mult=1        ; same unit
XRVI6    vi_res_5  vi_res_6  GND           sky130_fd_pr__res_high_po_0p35 L=128 mult=1        ; same unit
XRVI7    vi_res_6  vi_res_7  GND           sky130_fd_pr__res_high_po_0p35 L=128 mult=1        ; same unit
XRVI8    vi_res_7  vi_res_8  GND           sky130_fd_pr__res_high_po_0p35 L=128 mult=1        ; same unit
XRVI9    vi_res_8  GND       GND           sky130_fd_pr__res_high_po_0p35 L=128 mult=1        ; same unit
XMVIOFF  ota_out   EN_H      VIN       VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 nf=1 mult=1  ; holds the copy devices off while disabled

* ----------------------------------------------------------------------
* Ramp current source
* ----------------------------------------------------------------------
* Run the ramp only while the pass conducts. Until GATE comes down to the
* pass threshold the amplifier winds up against a rising VSS, and the
* catch-up at release set the wake inrush peak.
XMGATED  gated     GATE      VIN       VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=8   nf=1 mult=1  ; throttles the ramp until the pass carries a few mA
XMSTACK1 stack_1   ota_out   gated     VIN sky130_fd_pr__pfet_g5v0d10v5 W=1    L=4   nf=1 mult=1  ; five units in series, I_ss = I_VI/40
XMSTACK2 stack_2   ota_out   stack_1   VIN sky130_fd_pr__pfet_g5v0d10v5 W=1    L=4   nf=1 mult=1  ; same unit
XMSTACK3 stack_3   ota_out   stack_2   VIN sky130_fd_pr__pfet_g5v0d10v5 W=1    L=4   nf=1 mult=1  ; same unit
XMSTACK4 stack_4   ota_out   stack_3   VIN sky130_fd_pr__pfet_g5v0d10v5 W=1    L=4   nf=1 mult=1  ; same unit
XMSTACK5 ramp      ota_out   stack_4   VIN sky130_fd_pr__pfet_g5v0d10v5 W=1    L=4   nf=1 mult=1  ; same unit

* Leak a tenth of I_ss past the throttle, so a ramp held by an amplifier
* offset in the off direction still moves on
XMLEAK1  leak_1    ota_out   VIN       VIN sky130_fd_pr__pfet_g5v0d10v5 W=1    L=16  nf=1 mult=1  ; twelve L 16 units in series, I_VI/384
XMLEAK2  leak_2    ota_out   leak_1    VIN sky130_fd_pr__pfet_g5v0d10v5 W=1    L=16  nf=1 mult=1  ; same unit
XMLEAK3  leak_3    ota_out   leak_2    VIN sky130_fd_pr__pfet_g5v0d10v5 W=1    L=16  nf=1 mult=1  ; same unit
XMLEAK4  leak_4    ota_out   leak_3    VIN sky130_fd_pr__pfet_g5v0d10v5 W=1    L=16  nf=1 mult=1  ; same unit
XMLEAK5  leak_5    ota_out   leak_4    VIN sky130_fd_pr__pfet_g5v0d10v5 W=1    L=16  nf=1 mult=1  ; same unit
XMLEAK6  leak_6    ota_out   leak_5    VIN sky130_fd_pr__pfet_g5v0d10v5 W=1    L=16  nf=1 mult=1  ; same unit
XMLEAK7  leak_7    ota_out   leak_6    VIN sky130_fd_pr__pfet_g5v0d10v5 W=1    L=16  nf=1 mult=1  ; same unit
XMLEAK8  leak_8    ota_out   leak_7    VIN sky130_fd_pr__pfet_g5v0d10v5 W=1    L=16  nf=1 mult=1  ; same unit
XMLEAK9  leak_9    ota_out   leak_8    VIN sky130_fd_pr__pfet_g5v0d10v5 W=1    L=16  nf=1 mult=1  ; same unit
XMLEAK10 leak_10   ota_out   leak_9    VIN sky130_fd_pr__pfet_g5v0d10v5 W=1    L=16  nf=1 mult=1  ; same unit
XMLEAK11 leak_11   ota_out   leak_10   VIN sky130_fd_pr__pfet_g5v0d10v5 W=1    L=16  nf=1 mult=1  ; same unit
XMLEAK12 ramp      ota_out   leak_11   VIN sky130_fd_pr__pfet_g5v0d10v5 W=1    L=16  nf=1 mult=1  ; same unit

* ----------------------------------------------------------------------
* Current steering
* ----------------------------------------------------------------------
XMDUMP   ramp      SS_RELB_H GND       GND sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 mult=1 ; sinks I_ss while tracking, FB stays clean
XMRUNN   ramp      SS_REL_H  VSS       GND sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 mult=1 ; passes I_ss with VSS low
XMRUNP   ramp      SS_RELB_H VSS       VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 nf=1 mult=1 ; passes I_ss with VSS high

* ----------------------------------------------------------------------
* Tracking switch and capacitor
* ----------------------------------------------------------------------
XMTRACK  VSS       SS_RELB_H FB        GND sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 mult=1 ; FB below 0.7 V, NMOS alone suffices
XCSS     VSS       GND                     sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=6           ; about 11 pF, 0.6 V about 450 us after release at tt
C_wire_vss VSS GND 20f
.ends
