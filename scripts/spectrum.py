#!/usr/bin/env python3
# ==============================================================================
# spectrum.py -- SNDR, image rejection and worst-corner pick
# ==============================================================================
import argparse
import math
import re
import sys

import numpy

LEVELS_SLOW   = 2080
LEVELS_FAST   = 528
VREF          = 0.8
CONVERSIONS   = 1024
CYCLES        = 127

# A bin or noise sum at or below this fraction of the record power is taken
# as empty, because a ratio against FFT rounding (near eps^2, 5e-32, of the
# record power) means nothing.
EMPTY_FRACTION = 1e-24


class SpectrumError(Exception):
    pass


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------
LINE = re.compile(r"^\s*([+-]?\d+)\s+([+-]?\d+)\s*$")


def read_record(path, levels, conversions):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SpectrumError(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise SpectrumError(f"{path} is not a text record")

    codes_i = []
    codes_q = []
    for number, line in enumerate(lines, start=1):
        match = LINE.match(line)
        if not match:
            raise SpectrumError(f"{path} line {number} is not two integer codes: '{line}'")
        pair = [int(match.group(1)), int(match.group(2))]
        for code in pair:
            if code < 0 or code > levels:
                raise SpectrumError(f"{path} line {number}: code {code} is outside 0..{levels}")
        codes_i.append(pair[0])
        codes_q.append(pair[1])

    if len(codes_i) != conversions:
        raise SpectrumError(f"{path} holds {len(codes_i)} conversions, expected {conversions}")
    return codes_i, codes_q


# ------------------------------------------------------------------------------
# SNDR and image rejection
# ------------------------------------------------------------------------------
def measure(codes_i, codes_q, levels, vref=VREF, cycles=CYCLES):
    count = len(codes_i)
    if count == 0 or len(codes_q) != count:
        raise SpectrumError(f"I and Q records hold {count} and {len(codes_q)} conversions")
    if levels < 1:
        raise SpectrumError(f"levels must be at least 1, got {levels}")
    if not (math.isfinite(vref) and vref > 0):
        raise SpectrumError(f"vref must be positive and finite, got {vref}")
    if not 0 < cycles < count / 2:
        raise SpectrumError(f"tone bin {cycles} must be above 0 and below {count / 2:g} "
                            f"for {count} conversions")

    # Complex record and power per bin
    x_i = vref * (2.0 * numpy.asarray(codes_i, dtype=float) / levels - 1.0)
    x_q = vref * (2.0 * numpy.asarray(codes_q, dtype=float) / levels - 1.0)
    spectrum = numpy.fft.fft(x_i + 1j * x_q) / count
    power = numpy.abs(spectrum) ** 2

    total = float(numpy.sum(power))
    if not math.isfinite(total):
        raise SpectrumError("record power is not finite")
    empty = EMPTY_FRACTION * total

    # Tone at +K, image at -K, DC counted as noise
    tone_bin = cycles
    image_bin = count - cycles
    noise_bins = numpy.ones(count, dtype=bool)
    noise_bins[[tone_bin, image_bin]] = False

    tone = float(power[tone_bin])
    image = float(power[image_bin])
    noise = float(numpy.sum(power[noise_bins]))

    if total == 0.0 or tone <= empty:
        raise SpectrumError(f"no power at the tone bin {tone_bin}")
    if image <= empty:
        raise SpectrumError(f"no power at the image bin -{cycles}, so image rejection is unbounded")
    if noise <= empty:
        raise SpectrumError("no power outside the tone and image bins, so SNDR is unbounded")

    result = {
        "sndr": 10.0 * math.log10(tone / noise),
        "irr": 10.0 * math.log10(tone / image),
    }
    for name, value in result.items():
        if not math.isfinite(value):
            raise SpectrumError(f"{name} is not finite")
    return result


def figure_name(quantity, prefix):
    return f"{quantity}_{prefix}_db" if prefix else f"{quantity}_db"


# ------------------------------------------------------------------------------
# Worst corner
# ------------------------------------------------------------------------------
# A min-type row has a lower limit, so its worst corner is the lowest value.
# A max-type row has an upper limit and its worst corner is the highest.
def worst_corner(pairs, kind):
    if kind not in ("min", "max"):
        raise SpectrumError(f"row kind must be min or max, got '{kind}'")

    worst = None
    for corner, value in pairs:
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise SpectrumError(f"corner {corner}: '{value}' is not a number")
        if isinstance(value, bool) or not math.isfinite(number):
            raise SpectrumError(f"corner {corner}: '{value}' is not a number")

        # Strict comparison keeps the first of a tie
        if worst is None or (number < worst[2] if kind == "min" else number > worst[2]):
            worst = (corner, value, number)

    if worst is None:
        raise SpectrumError("no corners to pick from")
    return worst[0], worst[1]


def read_corners(path):
    try:
        if path == "-":
            lines = sys.stdin.read().splitlines()
        else:
            with open(path) as handle:
                lines = handle.read().splitlines()
    except OSError as error:
        raise SpectrumError(f"cannot read {path}: {error.strerror}")

    pairs = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise SpectrumError(f"{path} line {number} is not 'corner value': '{line}'")
        pairs.append((fields[0], fields[1]))
    return pairs


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(arguments):
    parser = argparse.ArgumentParser(prog="spectrum.py")
    commands = parser.add_subparsers(dest="command", required=True)

    record = commands.add_parser("measure", help="SNDR and image rejection of a record")
    record.add_argument("record", help="one conversion a line: code_i code_q")
    record.add_argument("--levels", type=int, required=True,
                        help=f"codes per full scale, M (M + 1) / 2 "
                             f"({LEVELS_SLOW} slow, {LEVELS_FAST} fast)")
    record.add_argument("--vref", type=float, default=VREF)
    record.add_argument("--conversions", type=int, default=CONVERSIONS)
    record.add_argument("--cycles", type=int, default=CYCLES, help="tone bin K")
    record.add_argument("--prefix", default="", help="figure names, e.g. fast gives sndr_fast_db")

    pick = commands.add_parser("worst", help="worst corner of 'corner value' lines")
    pick.add_argument("kind", choices=("min", "max"),
                      help="min for a lower limit (higher is better), max for an upper limit")
    pick.add_argument("values", nargs="?", default="-", help="file, or - for stdin")

    options = parser.parse_args(arguments)

    if options.command == "worst":
        corner, value = worst_corner(read_corners(options.values), options.kind)
        print(f"{corner} {value}")
        return

    if not re.fullmatch(r"[A-Za-z0-9_]*", options.prefix):
        raise SpectrumError(f"prefix '{options.prefix}' is not a plain name")
    if options.conversions < 1:
        raise SpectrumError(f"conversions must be at least 1, got {options.conversions}")
    if options.levels < 1:
        raise SpectrumError(f"levels must be at least 1, got {options.levels}")

    codes_i, codes_q = read_record(options.record, options.levels, options.conversions)
    result = measure(codes_i, codes_q, options.levels, options.vref, options.cycles)
    print(f"{figure_name('sndr', options.prefix)} = {result['sndr']:.2f}")
    print(f"{figure_name('irr', options.prefix)} = {result['irr']:.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except SpectrumError as error:
        print(f"spectrum.py: {error}", file=sys.stderr)
        sys.exit(1)
