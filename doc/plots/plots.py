"""Datasheet plots of selfcal_ref from the benches' own run folders (make plots)."""

import argparse
import io
import math
import re
import sys
from pathlib import Path

import matplotlib
from PIL import Image

matplotlib.use("Agg")
import matplotlib.pyplot as plt

DRIFT_TEMPERATURES = [-40 + 15 * i for i in range(12)]
CORNER_COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


class PlotError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    return path.read_text()


def figures(run_log):
    """Every 'name = number' line of a bench's run.log."""
    found = {}
    for line in read_text(run_log).splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise PlotError(f"{run_log}: garbled figure line '{line}'")
    return found


def figure(run_log, name):
    found = figures(run_log)
    if name not in found:
        raise PlotError(f"{run_log}: no figure {name}")
    return found[name]


def columns(path, count):
    """Numeric rows of a wrdata file with a header line of vector names."""
    lines = read_text(path).splitlines()
    rows = []
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != count:
            raise PlotError(f"{path}: a row of {len(fields)} fields, not {count}")
        rows.append([float(field) for field in fields])
    if len(rows) < 2:
        raise PlotError(f"{path}: no data")
    return list(zip(*rows))


def new_figure():
    figure_handle, axes = plt.subplots(figsize=(8, 5), dpi=100)
    axes.grid(True, color="0.85", linewidth=0.6)
    return figure_handle, axes


# Line plots need few colours, so a 64-colour palette keeps each file near 10 to 20 kB.
def save(figure_handle, out):
    figure_handle.tight_layout()
    buffer = io.BytesIO()
    figure_handle.savefig(buffer, format="png", dpi=100)
    plt.close(figure_handle)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(out, optimize=True)


# drift bench: trim_code and the twelve run-mode values of 'print vrun'
def drift_run(run_log):
    text = read_text(run_log)
    code = figure(run_log, "trim_code")
    table = text[text.rfind("Index   vrun"):]
    values = [float(match.group(2)) for match in re.finditer(r"^(\d+)\t(\S+)", table, re.M)]
    if len(values) != len(DRIFT_TEMPERATURES):
        raise PlotError(f"{run_log}: {len(values)} values of vrun, not 12")
    return int(code), values


# the model's testbench: 'model_vref TEMP VOLTS'
def model_run(path):
    points = []
    for line in read_text(path).splitlines():
        fields = line.split()
        if fields and fields[0] == "model_vref":
            points.append((float(fields[1]), float(fields[2])))
    if len(points) != 34:
        raise PlotError(f"{path}: {len(points)} model points, not 34 (-40 to 125 C)")
    return points


def plot_drift(args):
    figure_handle, axes = new_figure()
    for corner, run_log in zip(args.corners, args.drift):
        code, values = drift_run(run_log)
        colour = CORNER_COLOURS[corner]
        axes.plot(DRIFT_TEMPERATURES, [1000 * v for v in values], "o-", color=colour,
                  label=f"{corner}, transistors, code {code}")
    for corner, path in zip(args.corners, args.model or []):
        points = model_run(path)
        axes.plot([p[0] for p in points], [1000 * p[1] for p in points], "--",
                  color=CORNER_COLOURS[corner], label=f"{corner}, model")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF (mV)")
    axes.set_title("VREF after calibration at the corner's temperature and supply")
    axes.legend(fontsize=9)
    save(figure_handle, args.out)


def plot_mismatch(args):
    before, after = [], []
    for run_log in args.runs:
        found = figures(run_log)
        for name in ("vref_before_mv", "vref_mv"):
            if name not in found:
                raise PlotError(f"{run_log}: no figure {name}")
        before.append(found["vref_before_mv"])
        after.append(found["vref_mv"])
    if len(after) != args.samples:
        raise PlotError(f"{len(after)} samples, not {args.samples}")

    def sigma(values):
        mean = sum(values) / len(values)
        return math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))

    figure_handle, axes = new_figure()
    samples = range(1, len(after) + 1)
    for sample, low, high in zip(samples, before, after):
        axes.plot([sample, sample], [low, high], color="0.8", linewidth=0.8)
    axes.plot(samples, before, "s", color="0.55",
              label=f"before calibration (code 32), sigma {sigma(before):.2f} mV")
    axes.plot(samples, after, "o", color="tab:blue",
              label=f"after calibration, sigma {sigma(after):.2f} mV")
    axes.axhline(800, color="0.3", linewidth=0.8)
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("VREF (mV)")
    axes.set_title(f"VREF on {len(after)} mismatch samples at tt, 27 C")
    axes.legend(fontsize=9)
    save(figure_handle, args.out)


def plot_power_up(args):
    time, vdd, vref, cal, done = columns(args.wave, 5)
    release_us = 1e6 * args.release
    t_cal = figure(args.run_log, "t_cal_us")
    t_done = figure(args.run_log, "t_done_us")
    microseconds = [1e6 * t - release_us for t in time]

    figure_handle, (top, middle, bottom) = plt.subplots(
        3, 1, figsize=(8, 5), dpi=100, sharex=True, gridspec_kw={"height_ratios": [2, 2, 1]})
    for axes in (top, middle, bottom):
        axes.grid(True, color="0.85", linewidth=0.6)
    top.plot(microseconds, vdd, color="0.5", label="VDD")
    top.plot(microseconds, vref, color="tab:blue", label="VREF")
    top.set_ylabel("V")
    top.legend(fontsize=8, loc="center right")

    # VREF near its final value, from the end of the ramp on
    settled = [(t, 1000 * v) for t, v in zip(microseconds, vref) if t >= -1]
    middle.plot([p[0] for p in settled], [p[1] for p in settled], color="tab:blue")
    middle.set_ylabel("VREF (mV)")

    bottom.plot(microseconds, cal, color="tab:orange", label=f"CAL, falls at {t_cal:.2f} us")
    bottom.plot(microseconds, done, color="tab:green", label=f"DONE, rises at {t_done:.2f} us")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time after RST_N release (us)")
    bottom.legend(fontsize=8, loc="center right")
    top.set_title("power-up at tt, 50 us supply ramp, RST_N released 1 us after it", fontsize=11)
    save(figure_handle, args.out)


def plot_psr(args):
    frequency, psr = columns(args.sweep, 2)
    transient = figure(args.run_log, "psr_db")

    # The AC sweep redoes the operating point, so it must agree with the bench's own
    # transient figure at 10 kHz before it is shown.
    at_10k = None
    for low, high, psr_low, psr_high in zip(frequency, frequency[1:], psr, psr[1:]):
        if low <= 1e4 <= high:
            weight = math.log(1e4 / low) / math.log(high / low)
            at_10k = psr_low + weight * (psr_high - psr_low)
    if at_10k is None:
        raise PlotError(f"{args.sweep}: the sweep does not reach 10 kHz")
    if abs(at_10k - transient) > 3:
        raise PlotError(f"AC sweep {at_10k:.1f} dB at 10 kHz against {transient:.1f} dB "
                        "in the transient")

    figure_handle, axes = new_figure()
    axes.semilogx(frequency, psr, color="tab:blue", label="AC sweep")
    axes.semilogx([1e4], [transient], "o", color="tab:red",
                  label=f"transient, 10 mV at 10 kHz: {transient:.1f} dB")
    axes.axhline(40, color="0.3", linewidth=0.8, linestyle="--", label="40 dB at 10 kHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("supply rejection (dB)")
    axes.set_title("supply rejection at tt, 1.62 V, calibrated")
    axes.legend(fontsize=9)
    save(figure_handle, args.out)


def plot_dac(args):
    text = read_text(args.run_log)
    ty = [float(v) for v in re.findall(r"^vy\s+=\s+(\S+)", text, re.M)]
    tx = [float(v) for v in re.findall(r"^vx\s+=\s+(\S+)", text, re.M)]
    if len(ty) != 64 or len(tx) != 64:
        raise PlotError(f"{args.run_log}: {len(ty)} and {len(tx)} tap readings, not 64")
    correction = [1000 * (y - x) for y, x in zip(ty, tx)]
    steps = [abs(b - a) for a, b in zip(correction, correction[1:])]
    printed = figure(args.run_log, "lsb_mv")
    if abs(max(steps) - printed) > 1e-3:
        raise PlotError(f"largest step {max(steps):.4f} mV against the printed {printed} mV")

    figure_handle, (top, bottom) = plt.subplots(
        2, 1, figsize=(8, 5), dpi=100, sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    for axes in (top, bottom):
        axes.grid(True, color="0.85", linewidth=0.6)
    top.plot(range(64), correction, ".-", color="tab:blue")
    top.set_ylabel("TY - TX (mV)")
    top.set_title(f"trim DAC at tt, referred to the amplifier input: range "
                  f"{abs(correction[63] - correction[0]):.2f} mV", fontsize=11)
    bottom.bar([code + 0.5 for code in range(63)], steps, width=0.7, color="tab:blue")
    bottom.axhline(0.5, color="0.3", linewidth=0.8, linestyle="--", label="0.5 mV")
    bottom.set_ylim(0, 0.55)
    bottom.set_ylabel("step (mV)")
    bottom.set_xlabel("trim code")
    bottom.legend(fontsize=8, loc="lower right")
    save(figure_handle, args.out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    drift = commands.add_parser("drift")
    drift.add_argument("--corners", nargs="+", required=True)
    drift.add_argument("--drift", nargs="+", required=True, help="run.log of each corner")
    drift.add_argument("--model", nargs="+", help="model output of each corner")
    drift.set_defaults(plot=plot_drift)

    mismatch = commands.add_parser("mismatch")
    mismatch.add_argument("--samples", type=int, required=True)
    mismatch.add_argument("--runs", nargs="+", required=True)
    mismatch.set_defaults(plot=plot_mismatch)

    power_up = commands.add_parser("power_up")
    power_up.add_argument("--wave", required=True)
    power_up.add_argument("--run-log", required=True)
    power_up.add_argument("--release", type=float, required=True, help="release time (s)")
    power_up.set_defaults(plot=plot_power_up)

    psr = commands.add_parser("psr")
    psr.add_argument("--sweep", required=True)
    psr.add_argument("--run-log", required=True)
    psr.set_defaults(plot=plot_psr)

    dac = commands.add_parser("dac")
    dac.add_argument("--run-log", required=True)
    dac.set_defaults(plot=plot_dac)

    for command in (drift, mismatch, power_up, psr, dac):
        command.add_argument("--out", required=True)

    args = parser.parse_args()
    if args.command == "drift":
        if len(args.drift) != len(args.corners):
            parser.error("one drift run.log a corner")
        if args.model and len(args.model) != len(args.corners):
            parser.error("one model output a corner")
    try:
        args.plot(args)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
