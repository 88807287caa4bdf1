#!/usr/bin/env python3
# ==============================================================================
# plots.py -- datasheet plots from the benches' run folders
# ==============================================================================
import argparse
import os
import re
import sys

import numpy
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spectrum

SIZE = (8.0, 5.0)
DPI = 100
CLOCK = 8e6


class PlotError(Exception):
    pass


def run_folder(build, bench, corner):
    folder = os.path.join(build, f"spoqi.sim.{bench}", "spec", bench, corner)
    if not os.path.isdir(folder):
        raise PlotError(f"no run folder {folder}: run signoff sim signoff/spoqi.toml {bench} "
                        f"--corner {corner} first")
    return folder


def read_columns(path, count):
    if not os.path.isfile(path):
        raise PlotError(f"missing {path}")
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path} is not a table of numbers: {error}")
    if table.shape[1] != count or table.shape[0] < 2:
        raise PlotError(f"{path} holds {table.shape[1]} columns and {table.shape[0]} rows, "
                        f"expected {count} columns")
    if not numpy.all(numpy.isfinite(table)):
        raise PlotError(f"{path} holds a value that is not finite")
    return table


def log_figure(path, name):
    with open(path) as handle:
        text = handle.read()
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if not match:
        raise PlotError(f"{path} prints no {name}")
    return float(match.group(1))


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)
    print(f"plots: wrote {path}")


# ------------------------------------------------------------------------------
# Model spectra
# ------------------------------------------------------------------------------
def plot_spectrum(build, corner, mode, output):
    clocks = 32 if mode == "fast" else 64
    levels = clocks * (clocks + 1) // 2
    rate = CLOCK / (2 * clocks)
    folder = run_folder(build, "model", corner)
    record = os.path.join(folder, mode, "record.txt")
    codes_i, codes_q = spectrum.read_record(record, levels, spectrum.CONVERSIONS)
    result = spectrum.measure(codes_i, codes_q, levels)

    count = len(codes_i)
    x_i = spectrum.VREF * (2.0 * numpy.asarray(codes_i, dtype=float) / levels - 1.0)
    x_q = spectrum.VREF * (2.0 * numpy.asarray(codes_q, dtype=float) / levels - 1.0)
    power = numpy.abs(numpy.fft.fft(x_i + 1j * x_q) / count) ** 2
    full_scale = spectrum.VREF ** 2
    level = 10.0 * numpy.log10(numpy.maximum(power / full_scale, 1e-16))
    offset_khz = numpy.fft.fftfreq(count, 1.0 / rate) / 1e3
    order = numpy.argsort(offset_khz)

    figure, axes = pyplot.subplots(figsize=SIZE)
    label = (f"SNDR {result['sndr']:.2f} dB, image rejection {result['irr']:.2f} dB")
    axes.plot(offset_khz[order], level[order], linewidth=0.7, color="tab:blue", label=label)
    tone = spectrum.CYCLES * rate / count / 1e3
    axes.axvline(-tone, color="tab:red", linewidth=0.6, linestyle=":", label=f"image bin, -{tone:.2f} kHz")
    axes.set_xlim(-rate / 2e3, rate / 2e3)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("frequency above 2 MHz (kHz)")
    axes.set_ylabel("power per bin (dBFS)")
    axes.set_title(f"Model, {mode} mode, {corner}: -3 dBFS tone, {spectrum.CYCLES} cycles in "
                   f"{count} conversions")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower left", fontsize=9)
    save(figure, output)


# ------------------------------------------------------------------------------
# int1 settling of the swap step
# ------------------------------------------------------------------------------
# wrdata writes a time column before every vector
def plot_settling(build, corner, output):
    folder = run_folder(build, "int1_settle", corner)
    table = read_columns(os.path.join(folder, "settle_wave.txt"), 10)
    time = table[:, 0]
    clk, outp, outn, sump, sumn = (table[:, column] for column in (1, 3, 5, 7, 9))
    log = os.path.join(folder, "run.log")
    edge = log_figure(log, "t_edge")
    settle_ns = log_figure(log, "settle_ns")

    window = (time > edge - 25e-9) & (time < edge + 65e-9)
    if numpy.count_nonzero(window) < 10:
        raise PlotError(f"settle_wave.txt holds too few points around the step at {edge:.4g} s")
    shown = (time[window] - edge) * 1e9

    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=SIZE, sharex=True,
                                             gridspec_kw={"height_ratios": [3, 2]})
    upper.plot(shown, (outp - outn)[window], color="tab:blue", linewidth=1.0,
               label=f"u1 = outp - outn, settled to 0.1 % after {settle_ns:.2f} ns")
    upper.plot(shown, clk[window] / 4.0 - 0.6, color="0.6", linewidth=0.7, label="clk / 4 (offset)")
    upper.axvline(settle_ns, color="tab:green", linewidth=0.7, linestyle="--")
    upper.axvline(50.0, color="tab:red", linewidth=0.7, linestyle=":", label="50 ns limit")
    upper.set_ylabel("differential (V)")
    upper.set_title(f"int1 swap step, {corner}, extracted int1")
    upper.legend(loc="upper right", fontsize=8)
    upper.grid(True, linewidth=0.3)

    phase = (time >= edge) & (time <= edge + 62.5e-9)
    for name, positive, negative, color in (("output", outp, outn, "tab:orange"),
                                            ("summing-node", sump, sumn, "tab:purple")):
        common = (positive + negative) / 2
        lower.plot(shown, common[window], color=color, linewidth=1.0,
                   label=f"{name} common mode, {common[phase].min():.3f} to "
                         f"{common[phase].max():.3f} V in phase 1")
    lower.axhline(0.9, color="tab:orange", linewidth=0.5, linestyle=":")
    lower.axhline(0.55, color="tab:purple", linewidth=0.5, linestyle=":")
    lower.set_xlabel("time from the CLK edge (ns)")
    lower.set_ylabel("common mode (V)")
    lower.legend(loc="center right", fontsize=8)
    lower.grid(True, linewidth=0.3)
    save(figure, output)


# ------------------------------------------------------------------------------
# int1 loop gain and phase
# ------------------------------------------------------------------------------
def plot_loop(build, corner, output):
    folder = run_folder(build, "int1_loop", corner)
    with open(os.path.join(folder, "run.log")) as handle:
        log = handle.read()

    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=SIZE, sharex=True)
    styles = {"dm": "-", "cm": "--"}
    colors = {"1": "tab:blue", "2": "tab:orange"}
    for mode in ("dm", "cm"):
        for phase in ("1", "2"):
            table = read_columns(os.path.join(folder, f"loop_{mode}_phase{phase}.txt"), 4)
            match = re.search(rf"^clocked phase {phase} level 0 {mode}: gain (\S+) dB, "
                              rf"crossing (\S+) Hz, margin (\S+) deg", log, re.MULTILINE)
            if not match:
                raise PlotError(f"run.log of int1_loop prints no clocked phase {phase} {mode} result")
            gain, crossing, margin = (float(value) for value in match.groups())
            label = (f"{mode.upper()} phase {phase}: {gain:.1f} dB, {crossing / 1e6:.1f} MHz, "
                     f"{margin:.1f} deg")
            upper.semilogx(table[:, 0], table[:, 1], styles[mode], color=colors[phase],
                           linewidth=1.0, label=label)
            lower.semilogx(table[:, 2], table[:, 3], styles[mode], color=colors[phase], linewidth=1.0)

    upper.axhline(0.0, color="0.5", linewidth=0.5)
    upper.set_ylabel("loop gain (dB)")
    upper.set_title(f"int1 loop, {corner}, extracted int1, clocked set-up, output at mid-scale")
    upper.legend(loc="lower left", fontsize=8)
    upper.grid(True, which="both", linewidth=0.3)
    lower.axhline(-180.0, color="0.5", linewidth=0.5)
    lower.set_ylabel("loop phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    lower.grid(True, which="both", linewidth=0.3)
    save(figure, output)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(arguments):
    parser = argparse.ArgumentParser(prog="plots.py")
    parser.add_argument("build", help="folder of the signoff sim runs, e.g. build/signoff")
    parser.add_argument("output", help="folder for the PNGs, e.g. doc")
    parser.add_argument("--corner", default="tt")
    options = parser.parse_args(arguments)

    plot_spectrum(options.build, options.corner, "slow",
                  os.path.join(options.output, "spectrum_slow.png"))
    plot_spectrum(options.build, options.corner, "fast",
                  os.path.join(options.output, "spectrum_fast.png"))
    plot_settling(options.build, options.corner, os.path.join(options.output, "int1_settling.png"))
    plot_loop(options.build, options.corner, os.path.join(options.output, "int1_loop.png"))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (PlotError, spectrum.SpectrumError, OSError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        sys.exit(1)
