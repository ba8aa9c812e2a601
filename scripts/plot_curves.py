#!/usr/bin/env python3
import argparse
import sys
import textwrap
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

FIGURE_SIZE = (6.4, 4.0)
DPI = 100

# the load step bench's own windows, in seconds
LIGHT_WINDOW = (15e-6, 20e-6)
STEP_WINDOW = (20e-6, 120e-6)
HEAVY_WINDOW = (110e-6, 120e-6)


class DataError(Exception):
    pass


# READING

def read_wrdata(path, vectors):
    """Scale and vectors of an ngspice wrdata file, which repeats the scale before every vector."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DataError(f"cannot read {path}: {error}") from error
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise DataError(f"{path}:{number}: not a row of numbers") from None
        if len(row) != 2 * vectors:
            raise DataError(f"{path}:{number}: {len(row)} columns, expected {2 * vectors}")
        rows.append(row)
    if len(rows) < 2:
        raise DataError(f"{path}: {len(rows)} rows, too few for a curve")

    table = np.array(rows)
    if not np.isfinite(table).all():
        raise DataError(f"{path}: values that are not finite")
    scale = table[:, 0]
    if (table[:, 2::2] != scale[:, None]).any():
        raise DataError(f"{path}: the scale columns differ")
    # a second analysis in the same file starts the scale again
    if (np.diff(scale) <= 0).any():
        raise DataError(f"{path}: the scale does not rise throughout")
    return scale, [table[:, 2 * k + 1] for k in range(vectors)]


def read_draws(path):
    """Output errors in volts from the model bench's draws: VIN, error and code a row."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise DataError(f"cannot read {path}: {error}") from None
    if table.shape[0] < 100 or table.shape[1] != 3:
        raise DataError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, expected at least 100 of 3")
    if not np.isfinite(table).all():
        raise DataError(f"{path}: values that are not finite")
    return table[:, 1]


# FIGURES ON THE CURVES

def least_rejection(frequency, psrr_db):
    index = int(np.argmin(psrr_db))
    return frequency[index], psrr_db[index]


def unity_gain(frequency, gain_db, phase_deg):
    """Last falling 0 dB crossing and the phase there, both interpolated in log frequency."""
    above = gain_db > 0
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if not len(falls):
        raise DataError("the loop gain never falls through 0 dB")
    k = falls[-1]
    share = gain_db[k] / (gain_db[k] - gain_db[k + 1])
    log_f = np.log10(frequency[k]) + share * np.log10(frequency[k + 1] / frequency[k])
    phase = phase_deg[k] + share * (phase_deg[k + 1] - phase_deg[k])
    return 10 ** log_f, phase


def window(time, values, start, stop):
    if time[0] > start or time[-1] < stop:
        raise DataError(f"the data spans {time[0]:g} to {time[-1]:g} s, not {start:g} to {stop:g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return points, np.interp(points, time, values)


def mean(time, values, start, stop):
    points, values = window(time, values, start, stop)
    return np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2) / (stop - start)


def load_step(time, vout):
    """Light and heavy levels, and the lowest point after the step with its time, as the bench measures them."""
    light = mean(time, vout, *LIGHT_WINDOW)
    heavy = mean(time, vout, *HEAVY_WINDOW)
    points, values = window(time, vout, *STEP_WINDOW)
    index = int(np.argmin(values))
    return light, heavy, values[index], points[index]


# PLOTS

def engineering_hz(frequency):
    for factor, unit in ((1e6, "MHz"), (1e3, "kHz")):
        if frequency >= factor:
            return f"{frequency / factor:.3g} {unit}"
    return f"{frequency:.3g} Hz"


def new_figure(rows):
    figure, axes = plt.subplots(rows, 1, sharex=True, figsize=FIGURE_SIZE, dpi=DPI, squeeze=False)
    return figure, axes[:, 0]


def finish(figure, title, run, commit, png):
    figure.suptitle(title, fontsize=10)
    caption = textwrap.fill(f"{run}, commit {commit}", width=120)
    figure.text(0.01, 0.01, caption, fontsize=6.5, color="dimgray", va="bottom")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png)
    plt.close(figure)
    print(f"wrote {png}")


def plot_psrr(traces, png, run, commit):
    curves = [(label, *read_wrdata(path, 1)) for label, path in traces]
    figure, (axis,) = new_figure(1)
    for index, (label, frequency, (psrr_db,)) in enumerate(curves):
        color = f"C{index}"
        worst_hz, worst_db = least_rejection(frequency, psrr_db)
        axis.semilogx(frequency, psrr_db, color=color,
                      label=f"{label}: least {worst_db:.1f} dB")
        axis.plot(worst_hz, worst_db, "o", color=color, markersize=4)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    finish(figure, "ODILA supply rejection, VIN to vout, 2 mA load", run, commit, png)


def plot_loop(traces, png, run, commit):
    curves = []
    for label, path in traces:
        frequency, (gain_db, phase_deg) = read_wrdata(path, 2)
        try:
            crossing = unity_gain(frequency, gain_db, phase_deg)
        except DataError as error:
            raise DataError(f"{path}: {error}") from None
        curves.append((label, frequency, gain_db, phase_deg, *crossing))

    figure, (gain_axis, phase_axis) = new_figure(2)
    for index, (label, frequency, gain_db, phase_deg, ugf_hz, margin_deg) in enumerate(curves):
        color = f"C{index}"
        gain_axis.semilogx(frequency, gain_db, color=color,
                           label=f"{label}: UGF {engineering_hz(ugf_hz)}, PM {margin_deg:.1f} deg")
        phase_axis.semilogx(frequency, phase_deg, color=color)
        for axis in (gain_axis, phase_axis):
            axis.axvline(ugf_hz, color=color, linestyle=":", linewidth=0.8)
        gain_axis.plot(ugf_hz, 0, "o", color=color, markersize=4)
        phase_axis.plot(ugf_hz, margin_deg, "o", color=color, markersize=4)
    gain_axis.axhline(0, color="black", linewidth=0.6)
    gain_axis.set_ylabel("loop gain (dB)")
    gain_axis.legend(fontsize=7)
    # The bench unwraps the phase from about 180 degrees, so the margin is the phase itself.
    phase_axis.axhline(0, color="black", linewidth=0.6)
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both", linewidth=0.3)
    finish(figure, "ODILA loop gain, broken at the OTA feedback input", run, commit, png)


def plot_loadstep(path, png, run, commit):
    time, (vout, load) = read_wrdata(path, 2)
    light, heavy, low, low_time = load_step(time, vout)
    time_us = 1e6 * time
    figure, (vout_axis, load_axis) = new_figure(2)
    vout_axis.plot(time_us, vout, color="tab:blue")
    vout_axis.axhline(light, color="tab:green", linestyle="--", linewidth=0.8, label=f"light load {light:.4f} V")
    vout_axis.axhline(heavy, color="tab:purple", linestyle="--", linewidth=0.8, label=f"heavy load {heavy:.4f} V")
    vout_axis.plot(1e6 * low_time, low, "o", color="tab:red", markersize=4,
                   label=f"lowest at {1e6 * low_time:.1f} us, {1e3 * (light - low):.1f} mV under light load")
    vout_axis.set_ylabel("vout (V)")
    vout_axis.legend(fontsize=7)
    load_axis.plot(time_us, 1e3 * load, color="tab:orange")
    load_axis.set_ylabel("load (mA)")
    load_axis.set_xlabel("time (us)")
    for axis in (vout_axis, load_axis):
        axis.grid(True, linewidth=0.3)
    finish(figure, "ODILA load step from 10 uA to 2 mA, 100 ns edges", run, commit, png)


def share_within(errors, limit):
    return 100.0 * float(np.mean(np.abs(errors) <= limit))


def plot_model(traces, png, run, commit, limit=10e-3):
    curves = [(label, read_draws(path)) for label, path in traces]
    figure, (axis,) = new_figure(1)
    edges = np.linspace(-limit * 1e3, limit * 1e3, 81)
    for index, (label, errors) in enumerate(curves):
        inside = share_within(errors, limit)
        axis.hist(np.clip(1e3 * errors, edges[0], edges[-1]), bins=edges, histtype="step", color=f"C{index}",
                  label=f"{label}: {inside:.2f} % within {1e3 * limit:.0f} mV, sigma {1e3 * np.std(errors):.2f} mV")
    for edge in (-limit, limit):
        axis.axvline(1e3 * edge, color="black", linewidth=0.6)
    axis.set_xlabel("output error after calibration (mV), end bins hold all beyond")
    axis.set_ylabel("draws")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    finish(figure, "ODILA model: calibrated output error, 1 mA, VIN 1.62 to 1.98 V", run, commit, png)


# COMMAND LINE

def labelled(text):
    label, equals, path = text.partition("=")
    if not equals or not label or not path:
        raise argparse.ArgumentTypeError(f"expected LABEL=PATH, got {text!r}")
    return label, Path(path)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True, help="the command that made the data, for the caption")
    parser.add_argument("--commit", required=True, help="short hash, with -dirty for a changed tree")
    curves = parser.add_subparsers(dest="curve", required=True)
    psrr = curves.add_parser("psrr")
    psrr.add_argument("png", type=Path)
    psrr.add_argument("traces", type=labelled, nargs="+", metavar="LABEL=PSRR_TXT")
    loop = curves.add_parser("loop")
    loop.add_argument("png", type=Path)
    loop.add_argument("traces", type=labelled, nargs="+", metavar="LABEL=LOOP_TXT")
    loadstep = curves.add_parser("loadstep")
    loadstep.add_argument("png", type=Path)
    loadstep.add_argument("data", type=Path, metavar="LOADSTEP_TXT")
    model = curves.add_parser("model")
    model.add_argument("png", type=Path)
    model.add_argument("traces", type=labelled, nargs="+", metavar="LABEL=DRAWS_TXT")
    args = parser.parse_args(argv)

    try:
        if args.curve == "psrr":
            plot_psrr(args.traces, args.png, args.run, args.commit)
        elif args.curve == "loop":
            plot_loop(args.traces, args.png, args.run, args.commit)
        elif args.curve == "model":
            plot_model(args.traces, args.png, args.run, args.commit)
        else:
            plot_loadstep(args.data, args.png, args.run, args.commit)
    except DataError as error:
        raise SystemExit(f"plot_curves: {error}") from None


if __name__ == "__main__":
    sys.exit(main())
