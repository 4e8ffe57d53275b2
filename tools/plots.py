#!/usr/bin/env python3
# ======================================================================
# plots.py  Draws the datasheet's plots from bench data files
# ======================================================================
"""Usage: plots.py KIND DATA OUT.png, where KIND is one of

    loop      LOOPGAIN.DAT      benches/loopgain.sp, frequency and value pairs for gain and phase with the
                                Gm(s) cell, then without it
    gmz       GMZ_RESPONSE.DAT  benches/gmz.sp, frequency, |I_FB/(s VOUT)| in pF, lag from an ideal
                                capacitor in degrees
    loadstep  LOADSTEP.DAT      benches/loadstep.sp, time, VOUT, load current in mA, 40 to 130 us
    wake      WAKE.DAT          benches/wake.sp, time, EN, bias_en, ss_rel, pg_cmp, PG, VOUT
    psrr      PSRR.DAT          benches/psrr.sp, frequency, PSRR in dB
    noise     NOISE.DAT         benches/noise.sp, frequency, output noise density in nV/sqrt(Hz)

Every file but LOOPGAIN.DAT opens with one line of vector names.
"""

import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402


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
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise SystemExit(f"{path}:{number + 1}: not a number in {line.strip()!r}") from None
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


def loadstep_curves(path):
    """Time, VOUT and load current in mA."""
    return read_columns(path, 3, skip=1)


def wake_curves(path):
    """Time, then EN, bias_en, ss_rel, pg_cmp and PG, then VOUT."""
    return read_columns(path, 7, skip=1)


def psrr_curves(path):
    """Frequency and PSRR in dB."""
    return read_columns(path, 2, skip=1)


def noise_curves(path):
    """Frequency and output noise density in nV/sqrt(Hz), both rising and positive."""
    frequency, density = read_columns(path, 2, skip=1)
    if any(high <= low for low, high in zip(frequency, frequency[1:])):
        raise SystemExit(f"{path}: frequency does not rise")
    # A fully-on kit nfet can give negative thermal noise, and ngspice then writes a low or nan density
    if not all(math.isfinite(value) and value > 0 for value in frequency + density):
        raise SystemExit(f"{path}: frequency or density not a positive number")
    return frequency, density


# ----------------------------------------------------------------------
# Points marked on the figures
# ----------------------------------------------------------------------
def step_low(time, vout, load):
    """VOUT before the load rises, and the time and value of its lowest point while the load is high."""
    half = (min(load) + max(load)) / 2
    rise = next(index for index, value in enumerate(load) if value > half)
    if rise == 0:
        raise SystemExit("load current is high from the first point, no level before the step")
    fall = next((index for index in range(rise, len(load)) if load[index] < half), len(load))
    low = min(range(rise, fall), key=lambda index: vout[index])
    return sum(vout[:rise]) / rise, time[low], vout[low]


def first_rise(time, values, level):
    """Time at which values first cross level upward, linearly interpolated, or None."""
    for index in range(1, len(values)):
        if values[index - 1] < level <= values[index]:
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            return time[index - 1] + share * (time[index] - time[index - 1])
    return None


def value_at(frequency, values, target):
    """Value at target frequency, interpolated on a log frequency axis."""
    for index in range(1, len(frequency)):
        low, high = frequency[index - 1], frequency[index]
        if low <= target <= high:
            share = math.log(target / low) / math.log(high / low) if high > low else 0.0
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise SystemExit(f"{target:g} Hz lies outside {frequency[0]:g} to {frequency[-1]:g} Hz")


def hertz(frequency):
    """Frequency as 10 Hz, 1 kHz or 100 kHz."""
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz")):
        if frequency >= scale:
            return f"{frequency / scale:.3g} {unit}"
    return f"{frequency:.3g} Hz"


def integrated_noise(frequency, density):
    """Root of the integrated density squared, as ngspice integrates it: a power law between points."""
    total = 0.0
    for index in range(1, len(frequency)):
        low, high = frequency[index - 1], frequency[index]
        start, end = density[index - 1] ** 2, density[index] ** 2
        ratio = math.log(high / low)
        exponent = math.log(end / start) / ratio
        if abs(exponent + 1) < 1e-9:
            total += start * low * ratio
        else:
            total += start * low / (exponent + 1) * ((high / low) ** (exponent + 1) - 1)
    return math.sqrt(total)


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


TOP_LEVEL = "extracted nv_ea and nv_gmz, other cells schematic, tt"


def plot_loadstep(source, target):
    time, vout, load = loadstep_curves(source)
    before, low_time, low = step_low(time, vout, load)
    microseconds = [value * 1e6 for value in time]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8),
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(microseconds, vout)
    top.axhline(before, color="grey", linewidth=0.6)
    top.plot([low_time * 1e6], [low], "o", color="C3")
    top.annotate(f"{(before - low) * 1e3:.1f} mV below {before:.4f} V", (low_time * 1e6, low),
                 xytext=(12, -4), textcoords="offset points", va="center")
    top.set_ylabel("VOUT (V)")
    bottom.plot(microseconds, load, color="C1")
    bottom.set_ylabel("load (mA)")
    bottom.set_xlabel("time (us)")
    top.set_title(f"Load step 50 uA to 10 mA, 1 uF with 1 ohm ESR\n({TOP_LEVEL}, loadstep bench)",
                  fontsize=10)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def plot_wake(source, target):
    time, enable, bias_enable, release, compare, good, vout = wake_curves(source)
    microseconds = [value * 1e6 for value in time]
    logic = [("EN", enable), ("bias_en", bias_enable), ("ss_rel", release), ("pg_cmp", compare), ("PG", good)]
    figure, panels = plt.subplots(len(logic) + 1, 1, sharex=True, figsize=(6.4, 4.8),
                                  gridspec_kw={"height_ratios": [1] * len(logic) + [4]})
    for panel, (name, values) in zip(panels, logic):
        panel.plot(microseconds, values, linewidth=1)
        panel.set_yticks([])
        panel.set_ylabel(name, rotation=0, ha="right", va="center")
        panel.set_ylim(-0.3 * max(enable), 1.3 * max(enable))
    bottom = panels[-1]
    bottom.plot(microseconds, vout)
    bottom.set_ylabel("VOUT (V)")
    bottom.set_xlabel("time (us)")
    half = max(enable) / 2
    enable_time, good_time = first_rise(time, enable, half), first_rise(time, good, half)
    if enable_time is not None and good_time is not None:
        for panel in panels:
            panel.axvline(enable_time * 1e6, color="grey", linewidth=0.6)
            panel.axvline(good_time * 1e6, color="grey", linewidth=0.6)
        bottom.annotate(f"EN to PG {(good_time - enable_time) * 1e6:.0f} us", (good_time * 1e6, max(vout) / 2),
                        xytext=(-6, 0), textcoords="offset points", ha="right", va="center")
    panels[0].set_title(f"Wake into 2.2 uF at 1 mA, 10 mA from 1050 us\n({TOP_LEVEL}, wake bench)",
                       fontsize=10)
    figure.tight_layout(h_pad=0.2)
    figure.savefig(target, dpi=90)


def plot_psrr(source, target):
    frequency, rejection = psrr_curves(source)
    figure, axes = plt.subplots(figsize=(6.4, 4.8))
    axes.semilogx(frequency, rejection)
    for point in (1e3, 1e5):
        value = value_at(frequency, rejection, point)
        axes.plot([point], [value], "o", color="C3")
        axes.annotate(f"{value:.1f} dB", (point, value), xytext=(6, 6), textcoords="offset points")
    axes.set_ylabel("PSRR (dB)")
    axes.set_xlabel("frequency (Hz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.set_title(f"Supply rejection at 10 mA into 1 uF, VIN 2.4 V\n({TOP_LEVEL}, psrr bench)",
                   fontsize=10)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def plot_noise(source, target):
    frequency, density = noise_curves(source)
    total = integrated_noise(frequency, density)
    figure, axes = plt.subplots(figsize=(6.4, 4.8))
    axes.loglog(frequency, density)
    for point in (1e1, 1e3, 1e5):
        value = value_at(frequency, density, point)
        axes.plot([point], [value], "o", color="C3")
        last = point == 1e5
        axes.annotate(f"{value:.0f} nV/rtHz at {hertz(point)}", (point, value), xytext=(-8, 10) if last else (8, 0),
                      textcoords="offset points", ha="right" if last else "left", va="center")
    axes.text(0.97, 0.95, f"{total / 1e3:.1f} uVrms from {hertz(frequency[0])} to {hertz(frequency[-1])}",
              transform=axes.transAxes, ha="right", va="top")
    axes.yaxis.set_major_locator(matplotlib.ticker.LogLocator(subs=(1, 2, 5)))
    axes.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_ylabel("output noise (nV/sqrt(Hz))")
    axes.set_xlabel("frequency (Hz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.set_title(f"Output noise at 10 mA into 1 uF\n({TOP_LEVEL}, noise bench)", fontsize=10)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


PLOTS = {"loop": plot_loop, "gmz": plot_gmz, "loadstep": plot_loadstep, "wake": plot_wake, "psrr": plot_psrr,
         "noise": plot_noise}


def main(argv):
    if len(argv) != 4 or argv[1] not in PLOTS:
        raise SystemExit(__doc__)
    PLOTS[argv[1]](argv[2], argv[3])


if __name__ == "__main__":
    main(sys.argv)
