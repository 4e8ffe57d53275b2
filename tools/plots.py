#!/usr/bin/env python3
# ======================================================================
# plots.py  Draws the datasheet's loop gain and Gm(s) plots
# ======================================================================
"""Usage: plots.py loop LOOPGAIN.DAT OUT.png | plots.py gmz GMZ_RESPONSE.DAT OUT.png

LOOPGAIN.DAT is the wrdata file of benches/loopgain.sp (frequency and value pairs for gain and phase with
the Gm(s) cell, then without it). GMZ_RESPONSE.DAT is written by benches/gmz.sp (frequency, |I_FB/(s VOUT)|
in pF, lag from an ideal capacitor in degrees, after one header line).
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


# ----------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------
def read_columns(path, width, skip=0):
    rows = []
    with open(path) as text:
        for number, line in enumerate(text):
            if number < skip or not line.strip():
                continue
            words = line.split()
            if len(words) != width:
                raise SystemExit(f"{path}:{number + 1}: {len(words)} columns, expected {width}")
            rows.append([float(word) for word in words])
    if len(rows) < 2:
        raise SystemExit(f"{path}: no data")
    return list(zip(*rows))


def loop_curves(path):
    """Frequency, then gain and phase with Gm(s), then gain and phase without."""
    columns = read_columns(path, 8)
    return columns[0], columns[1], columns[3], columns[5], columns[7]


def gmz_curves(path):
    columns = read_columns(path, 3, skip=1)
    return columns[0], columns[1], columns[2]


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------
def plot_loop(source, target):
    frequency, gain_gmz, phase_gmz, gain_plain, phase_plain = loop_curves(source)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    top.semilogx(frequency, gain_gmz, label="with Gm(s)")
    top.semilogx(frequency, gain_plain, "--", label="without Gm(s)")
    top.axhline(0, color="grey", linewidth=0.6)
    top.set_ylabel("loop gain (dB)")
    top.legend()
    bottom.semilogx(frequency, phase_gmz)
    bottom.semilogx(frequency, phase_plain, "--")
    bottom.axhline(-180, color="grey", linewidth=0.6)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.set_title("Loop gain at 10 mA, 1 uF, no ESR (extracted core, tt)")
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def plot_gmz(source, target):
    frequency, capacitance, lag = gmz_curves(source)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    top.semilogx(frequency, capacitance)
    top.set_ylabel("|I_FB / (s VOUT)| (pF)")
    bottom.semilogx(frequency, lag)
    bottom.set_ylabel("lag from ideal C (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.set_title("Gm(s) cell transfer (extracted cell, tt)")
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def main(argv):
    if len(argv) != 4 or argv[1] not in ("loop", "gmz"):
        raise SystemExit(__doc__)
    (plot_loop if argv[1] == "loop" else plot_gmz)(argv[2], argv[3])


if __name__ == "__main__":
    main(sys.argv)
