#!/usr/bin/env python3
# ======================================================================
# divider.py  Types out the feedback divider cell source
# ======================================================================
"""Usage: divider.py > cells/src/nv_div.spice"""

# ----------------------------------------------------------------------
# Unit and string lengths
# ----------------------------------------------------------------------
UNIT     = "sky130_fd_pr__res_high_po_1p41 L=3.33 mult=1"
SECTIONS = [("R_A", "VOUT", "PGTAP", 47, "VOUT"),
            ("R_B", "PGTAP", "FB", 51, "VOUT"),
            ("R_C", "FB", "GND", 49, "GND")]

# Top plate on FB, bottom plate and its substrate load on GND
FILTER        = "sky130_fd_pr__cap_mim_m3_1 W=34 L=34 MF=1"
FILTER_REASON = "2.3 pF, FB pole near 2 MHz ends the loop's plateau above the ESR zero"

REASONS = {
    "R_A": "1.02 kohm unit, 4.7 um2 for 0.5% ratio at 3 sigma; well at VOUT so its cap feeds forward",
    "R_B": "same unit as R_A, FB pole needs the small area",
    "R_C": "same unit, well at GND",
}


def main():
    print("* ======================================================================")
    print("* nv_div.spice  Feedback and power-good divider, 147 units")
    print("* ======================================================================")
    print("* Typed out by tools/divider.py. Edit the script, not this file.")
    print(".subckt nv_div VOUT GND PGTAP FB")
    for name, top, bottom, count, well in SECTIONS:
        print()
        print("* ----------------------------------------------------------------------")
        print(f"* {name}, {count} units")
        print("* ----------------------------------------------------------------------")
        for index in range(count):
            upper = top if index == 0 else f"{name.lower().replace('_', '')}_{index}"
            lower = bottom if index == count - 1 else f"{name.lower().replace('_', '')}_{index + 1}"
            reason = f" ; {REASONS[name]}" if index == 0 else ""
            print(f"X{name.replace('_', '')}{index + 1} {upper} {lower} {well} {UNIT}{reason}")
    print()
    print("* ----------------------------------------------------------------------")
    print("* FB filter")
    print("* ----------------------------------------------------------------------")
    print(f"XCFB FB GND {FILTER} ; {FILTER_REASON}")
    print()
    print("* ----------------------------------------------------------------------")
    print("* Wire load")
    print("* ----------------------------------------------------------------------")
    print("C_wire_fb FB GND 20f ; FB route to amplifier, soft-start and Gm(s) cell")
    print(".ends")


if __name__ == "__main__":
    main()
