# ======================================================================
# tie_constants.tcl  Tie cells for the netlist's constant inputs
# ======================================================================
# Drive the netlist's constants from conb_1, because OpenROAD reads 1'b1 and 1'b0 as supply nets,
# which the router refuses (DRT-0305); the synthesis that the flow skips would have placed these
insert_tiecells sky130_fd_sc_hd__conb_1/HI -prefix tie_
insert_tiecells sky130_fd_sc_hd__conb_1/LO -prefix tie_
