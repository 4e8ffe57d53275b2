* ======================================================================
* nv_div.spice  Feedback and power-good divider, 147 units
* ======================================================================
* Typed out by tools/divider.py. Edit the script, not this file.
.subckt nv_div VOUT GND PGTAP FB

* ----------------------------------------------------------------------
* R_A, 47 units
* ----------------------------------------------------------------------
XRA1 VOUT ra_1 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1 ; 1.02 kohm unit, 4.7 um2 for 0.5% ratio at 3 sigma; well at VOUT so its cap feeds forward
XRA2 ra_1 ra_2 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRA3 ra_2 ra_3 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRA4 ra_3 ra_4 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRA5 ra_4 ra_5 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRA6 ra_5 ra_6 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRA7 ra_6 ra_7 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRA8 ra_7 ra_8 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRA9 ra_8 ra_9 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRA10 ra_9 ra_10 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRA11 ra_10 ra_11 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRA12 ra_11 ra_12 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRA13 ra_12 ra_13 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRA14 ra_13 ra_14 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRA15 ra_14 ra_15 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRA16 ra_15 ra_16 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRA17 ra_16 ra_17 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRA18 ra_17 ra_18 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRA19 ra_18 ra_19 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRA20 ra_19 ra_20 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRA21 ra_20 ra_21 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRA22 ra_21 ra_22 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRA23 ra_22 ra_23 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRA24 ra_23 ra_24 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRA25 ra_24 ra_25 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRA26 ra_25 ra_26 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRA27 ra_26 ra_27 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRA28 ra_27 ra_28 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRA29 ra_28 ra_29 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRA30 ra_29 ra_30 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRA31 ra_30 ra_31 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRA32 ra_31 ra_32 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRA33 ra_32 ra_33 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRA34 ra_33 ra_34 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRA35 ra_34 ra_35 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRA36 ra_35 ra_36 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRA37 ra_36 ra_37 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRA38 ra_37 ra_38 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRA39 ra_38 ra_39 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRA40 ra_39 ra_40 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRA41 ra_40 ra_41 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRA42 ra_41 ra_42 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRA43 ra_42 ra_43 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRA44 ra_43 ra_44 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRA45 ra_44 ra_45 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRA46 ra_45 ra_46 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRA47 ra_46 PGTAP VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1

* ----------------------------------------------------------------------
* R_B, 51 units
* ----------------------------------------------------------------------
XRB1 PGTAP rb_1 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1 ; same unit as R_A, FB pole needs the small area
XRB2 rb_1 rb_2 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRB3 rb_2 rb_3 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRB4 rb_3 rb_4 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRB5 rb_4 rb_5 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRB6 rb_5 rb_6 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRB7 rb_6 rb_7 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRB8 rb_7 rb_8 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRB9 rb_8 rb_9 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRB10 rb_9 rb_10 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRB11 rb_10 rb_11 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRB12 rb_11 rb_12 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRB13 rb_12 rb_13 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRB14 rb_13 rb_14 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRB15 rb_14 rb_15 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRB16 rb_15 rb_16 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRB17 rb_16 rb_17 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRB18 rb_17 rb_18 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRB19 rb_18 rb_19 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRB20 rb_19 rb_20 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRB21 rb_20 rb_21 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRB22 rb_21 rb_22 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRB23 rb_22 rb_23 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRB24 rb_23 rb_24 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRB25 rb_24 rb_25 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRB26 rb_25 rb_26 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRB27 rb_26 rb_27 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRB28 rb_27 rb_28 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRB29 rb_28 rb_29 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRB30 rb_29 rb_30 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRB31 rb_30 rb_31 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRB32 rb_31 rb_32 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRB33 rb_32 rb_33 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRB34 rb_33 rb_34 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRB35 rb_34 rb_35 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRB36 rb_35 rb_36 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRB37 rb_36 rb_37 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRB38 rb_37 rb_38 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRB39 rb_38 rb_39 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRB40 rb_39 rb_40 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRB41 rb_40 rb_41 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRB42 rb_41 rb_42 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRB43 rb_42 rb_43 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRB44 rb_43 rb_44 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRB45 rb_44 rb_45 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRB46 rb_45 rb_46 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRB47 rb_46 rb_47 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRB48 rb_47 rb_48 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRB49 rb_48 rb_49 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRB50 rb_49 rb_50 VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRB51 rb_50 FB VOUT sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1

* ----------------------------------------------------------------------
* R_C, 49 units
* ----------------------------------------------------------------------
XRC1 FB rc_1 GND sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1 ; same unit, well at GND
XRC2 rc_1 rc_2 GND sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRC3 rc_2 rc_3 GND sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRC4 rc_3 rc_4 GND sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRC5 rc_4 rc_5 GND sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRC6 rc_5 rc_6 GND sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRC7 rc_6 rc_7 GND sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRC8 rc_7 rc_8 GND sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRC9 rc_8 rc_9 GND sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRC10 rc_9 rc_10 GND sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRC11 rc_10 rc_11 GND sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRC12 rc_11 rc_12 GND sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRC13 rc_12 rc_13 GND sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRC14 rc_13 rc_14 GND sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRC15 rc_14 rc_15 GND sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRC16 rc_15 rc_16 GND sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRC17 rc_16 rc_17 GND sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRC18 rc_17 rc_18 GND sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRC19 rc_18 rc_19 GND sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRC20 rc_19 rc_20 GND sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRC21 rc_20 rc_21 GND sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRC22 rc_21 rc_22 GND sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRC23 rc_22 rc_23 GND sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRC24 rc_23 rc_24 GND sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRC25 rc_24 rc_25 GND sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRC26 rc_25 rc_26 GND sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRC27 rc_26 rc_27 GND sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRC28 rc_27 rc_28 GND sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRC29 rc_28 rc_29 GND sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRC30 rc_29 rc_30 GND sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRC31 rc_30 rc_31 GND sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRC32 rc_31 rc_32 GND sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRC33 rc_32 rc_33 GND sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRC34 rc_33 rc_34 GND sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRC35 rc_34 rc_35 GND sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRC36 rc_35 rc_36 GND sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRC37 rc_36 rc_37 GND sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRC38 rc_37 rc_38 GND sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRC39 rc_38 rc_39 GND sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRC40 rc_39 rc_40 GND sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRC41 rc_40 rc_41 GND sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRC42 rc_41 rc_42 GND sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRC43 rc_42 rc_43 GND sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRC44 rc_43 rc_44 GND sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRC45 rc_44 rc_45 GND sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRC46 rc_45 rc_46 GND sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRC47 rc_46 rc_47 GND sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRC48 rc_47 rc_48 GND sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1
XRC49 rc_48 GND GND sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1

* ----------------------------------------------------------------------
* FB filter
* ----------------------------------------------------------------------
XCFB FB GND sky130_fd_pr__cap_mim_m3_1 W=34 L=34 MF=1 ; 2.3 pF, FB pole near 2 MHz ends the loop's plateau above the ESR zero

* ----------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------
C_wire_fb FB GND 20f ; FB route to amplifier, soft-start and Gm(s) cell
.ends
