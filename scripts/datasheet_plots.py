#!/usr/bin/env python3
"""Draws the datasheet curves of Intaq from sign-off runs.

Generates doc/datasheet_tuning.png, datasheet_wakeup.png,
datasheet_quadrature.png and datasheet_phase_noise.png (make datasheet-plots).
"""

import argparse
import csv
import math
import os
import pathlib
import re
import sys
import tomllib

import numpy as np

from lo_measure import MeasureError, column, falls, lo_figures, read_wrdata, rises

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "intaq.limits.toml"
CORNERS = ("tt", "ss", "ff")
CODES = tuple(range(8))
TUNE_ENDS = ((0, 0.2), (1, 1.5))     # file suffix and VTUNE in V
ENVELOPE_SPAN = 0.5e-9               # a little over one carrier period
WAKE_MARGIN = 20e-9                  # drawn past the first fall of ENABLE
OFFSET_RANGE_HZ = (1e5, 1e7)
PN_LINE = re.compile(r"^\s*pn_1mhz_dbc\s*=\s*(\S+)\s*$")
MODEL_COLUMNS = ("code", "vtune_v", "frequency_ghz")

FIGURE_SIZE = (6.0, 3.5)             # inches
DPI = 100
MAX_PNG_BYTES = 150_000


class DatasheetError(Exception):
    pass


# RUN FOLDERS

def bench_folder(runs, bench, corner):
    """spec/BENCH/CORNER of the first run folder that holds it."""
    for run in runs:
        folder = pathlib.Path(run) / "spec" / bench / corner
        if folder.is_dir():
            return folder
    raise DatasheetError(f"spec/{bench}/{corner}/ is in none of {', '.join(str(run) for run in runs)}")


def existing(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: not found")
    return path


def spec_limits(path=LIMITS):
    """Band edges, quadrature limit and phase-noise point of the specification."""
    try:
        with open(path, "rb") as handle:
            rows = {row.get("name"): row for row in tomllib.load(handle).get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}")

    def bound(name, key):
        if name not in rows or key not in rows[name]:
            raise DatasheetError(f"{path}: no {key} in the row {name}")
        return float(rows[name][key])

    return {
        "band_low_ghz": bound("coverage_low", "max"),
        "band_high_ghz": bound("coverage_high", "min"),
        "quadrature_deg": bound("quadrature", "max"),
        "pn_1mhz_dbc": bound("phase_noise", "max"),
    }


# TUNING

def read_model_tune(path):
    """Model curves by code, in code order, each as VTUNE and frequency arrays sorted by VTUNE."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            header = [name.strip() for name in reader.fieldnames or []]
            for name in MODEL_COLUMNS:
                if name not in header:
                    raise DatasheetError(f"{path}: no column {name}")
            reader.fieldnames = header
            points = {}
            for row in reader:
                number = reader.line_num
                try:
                    code = float(row["code"])
                    vtune = float(row["vtune_v"])
                    frequency = float(row["frequency_ghz"])
                except (TypeError, ValueError):
                    raise DatasheetError(f"{path}:{number}: not a number")
                if not all(math.isfinite(value) for value in (code, vtune, frequency)) or code != int(code):
                    raise DatasheetError(f"{path}:{number}: not a whole code or not a finite number")
                code = int(code)
                points.setdefault(code, []).append((vtune, frequency))
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}")
    if not points:
        raise DatasheetError(f"{path}: no data")

    curves = {}
    for code in sorted(points):
        pairs = np.array(sorted(points[code]))
        curves[code] = (pairs[:, 0], pairs[:, 1])
    return curves


def tune_ends(folder):
    """Transistor frequency in GHz at both tuning ends, as (VTUNE, frequency) pairs by code."""
    ends = {}
    for code in CODES:
        ends[code] = []
        for suffix, vtune in TUNE_ENDS:
            path = existing(folder / f"tune_c{code}_v{suffix}.txt")
            frequency = lo_figures(str(path))["frequency"]
            if frequency is None:
                raise DatasheetError(f"{path}: does not oscillate")
            ends[code].append((vtune, frequency / 1e9))
    return ends


def load_tuning(runs, corners):
    tuning = {}
    for corner in corners:
        model_path = existing(bench_folder(runs, "model", corner) / "model_tune.csv")
        model = read_model_tune(model_path)
        missing = [code for code in CODES if code not in model]
        if missing:
            raise DatasheetError(f"{model_path}: no rows for code {', '.join(map(str, missing))}")
        tuning[corner] = {"model": model, "transistors": tune_ends(bench_folder(runs, "tune", corner))}
    return tuning


# WAKE-UP

def envelope(time, values, span=ENVELOPE_SPAN):
    """Peak of |values| over a window of span centred on each sample."""
    time = np.asarray(time, dtype=float)
    magnitude = np.abs(np.asarray(values, dtype=float))
    if len(time) != len(magnitude) or len(time) < 2:
        raise DatasheetError("envelope needs matching time and value arrays of two samples or more")
    if np.any(np.diff(time) <= 0):
        raise DatasheetError("envelope needs increasing time")

    # Each window is one pair of reduceat bounds, so every other result is a window's peak.
    first = np.searchsorted(time, time - span / 2, side="left")
    last = np.searchsorted(time, time + span / 2, side="right")
    bounds = np.column_stack((first, last)).ravel()
    return np.maximum.reduceat(np.append(magnitude, 0.0), bounds)[::2]


def logic_level(signal, supply):
    return (signal > 0.5 * supply).astype(float)


def first_wakeup_end(time, enable, supply):
    """First fall of ENABLE after its first rise, or the end of the run."""
    starts = rises(time, enable, 0.5 * supply)
    ends = falls(time, enable, 0.5 * supply)
    if len(starts):
        ends = ends[ends > starts[0]]
    return float(ends[0]) if len(ends) else float(time[-1])


def load_wake(path, logic):
    """Differential I output and its envelope over the first wake-up, with the logic traces if asked."""
    path = str(existing(path))
    time, columns = read_wrdata(path)
    supply = float(np.mean(column(columns, "v(vdd)", path)))
    enable = column(columns, "v(enable)", path)
    keep = time <= first_wakeup_end(time, enable, supply) + WAKE_MARGIN
    differential = (column(columns, "v(ip)", path) - column(columns, "v(in)", path))[keep]
    wake = {"time": time[keep], "differential": differential, "envelope": envelope(time[keep], differential)}
    if logic:
        for name in ("enable", "bias_en", "ready"):
            wake[name] = logic_level(column(columns, f"v({name})", path)[keep], supply)
        enabled = rises(wake["time"], wake["enable"], 0.5)
        ready = rises(wake["time"], wake["ready"], 0.5)
        wake["ready_at"] = float(ready[0]) if len(enabled) and len(ready) else None
        wake["ready_ns"] = (ready[0] - enabled[0]) * 1e9 if wake["ready_at"] is not None else None
    return wake


def load_wakeups(runs, corners):
    """The first corner in full, the others for their envelopes."""
    return {corner: load_wake(bench_folder(runs, "wake", corner) / "wake.txt", logic=index == 0)
            for index, corner in enumerate(corners)}


# QUADRATURE

def quadrature_errors(folder):
    return np.array([lo_figures(str(existing(folder / f"quad_c{code}.txt")))["error_deg"] for code in CODES])


def load_quadrature(runs, corners):
    return {corner: quadrature_errors(bench_folder(runs, "quad", corner)) for corner in corners}


# PHASE NOISE

def read_pn_1mhz(path):
    """The pn_1mhz_dbc figure that the noise testbench prints in its run.log."""
    try:
        with open(path) as handle:
            found = [(number, match.group(1)) for number, line in enumerate(handle, start=1)
                     if (match := PN_LINE.match(line))]
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}")
    if len(found) != 1:
        raise DatasheetError(f"{path}: pn_1mhz_dbc printed {len(found)} times, once expected")
    number, text = found[0]
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{path}:{number}: pn_1mhz_dbc is not a number")
    if not math.isfinite(value):
        raise DatasheetError(f"{path}:{number}: pn_1mhz_dbc is {text}")
    return value


def leeson_line(pn_1mhz_dbc, offsets_hz):
    """Phase noise in dBc/Hz at each offset, falling 20 dB a decade through the 1 MHz figure."""
    return pn_1mhz_dbc - 20.0 * np.log10(np.asarray(offsets_hz, dtype=float) / 1e6)


def load_phase_noise(runs, corners):
    return {corner: read_pn_1mhz(existing(bench_folder(runs, "noise", corner) / "run.log")) for corner in corners}


# DRAWING

CORNER_COLOURS = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def corner_colour(corner):
    return CORNER_COLOURS.get(corner, "tab:gray")


def save(figure, path, note):
    figure.savefig(path, dpi=DPI, metadata={"Description": note})
    pyplot().close(figure)
    size = os.path.getsize(path)
    if size > MAX_PNG_BYTES:
        raise DatasheetError(f"{path}: {size} bytes, over the {MAX_PNG_BYTES} allowed for a datasheet plot")


def draw_tuning(tuning, limits, path, note):
    plt = pyplot()
    from matplotlib.lines import Line2D
    from matplotlib.patches import Patch

    figure, axes = plt.subplots(1, len(tuning), figsize=FIGURE_SIZE, sharey=True, squeeze=False)
    colours = plt.get_cmap("viridis")(np.linspace(0.0, 0.85, len(CODES)))
    for axis, (corner, curves) in zip(axes[0], tuning.items()):
        axis.axhspan(limits["band_low_ghz"], limits["band_high_ghz"], color="0.85", zorder=0)
        for code, colour in zip(CODES, colours):
            vtune, frequency = curves["model"][code]
            axis.plot(vtune, frequency, color=colour, linewidth=1.2)
            ends = np.array(curves["transistors"][code])
            axis.plot(ends[:, 0], ends[:, 1], "o", color=colour, markersize=3.5,
                      markerfacecolor="white", markeredgewidth=1.0)
            axis.annotate(str(code), (ends[-1, 0], ends[-1, 1]), xytext=(4, 0), textcoords="offset points",
                          fontsize=6, va="center", color=colour)
        axis.set_title(corner, fontsize=9)
        axis.set_xlim(0.1, 1.7)
        axis.set_xlabel("VTUNE (V)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("Frequency (GHz)", fontsize=8)

    handles = [Line2D([], [], color="0.3", linewidth=1.2, label="model"),
               Line2D([], [], color="0.3", marker="o", linestyle="none", markersize=3.5,
                      markerfacecolor="white", label="transistors, extracted core"),
               Patch(color="0.85", label=f"band {limits['band_low_ghz']:g} to {limits['band_high_ghz']:g} GHz")]
    figure.legend(handles=handles, loc="upper center", ncol=3, fontsize=7, frameon=False)
    figure.tight_layout(rect=(0, 0, 1, 0.93))
    save(figure, path, note)


def draw_wakeup(wakeups, path, note):
    plt = pyplot()
    figure, (analog, logic) = plt.subplots(2, 1, figsize=FIGURE_SIZE, sharex=True,
                                           gridspec_kw={"height_ratios": (2.2, 1.0)})
    corners = list(wakeups)
    main = wakeups[corners[0]]
    nanoseconds = main["time"] * 1e9

    analog.plot(nanoseconds, main["differential"], color="0.75", linewidth=0.3,
                label=f"v(ip) - v(in), {corners[0]}")
    for corner in corners:
        wake = wakeups[corner]
        style = "-" if corner == corners[0] else "--"
        analog.plot(wake["time"] * 1e9, wake["envelope"], style, color=corner_colour(corner), linewidth=1.0,
                    label=f"envelope, {corner}")
    analog.set_ylabel("I output (V)", fontsize=8)
    analog.legend(fontsize=6, loc="lower left", ncol=2)

    for offset, name in enumerate(("ready", "bias_en", "enable")):
        logic.step(nanoseconds, 1.5 * offset + 0.9 * main[name], where="post", color="0.2", linewidth=0.9)
    logic.set_yticks([0.45, 1.95, 3.45], ["READY", "BIAS_EN", "ENABLE"], fontsize=7)
    logic.set_ylim(-0.3, 4.6)
    logic.set_xlabel(f"Time (ns), first wake-up at {corners[0]}", fontsize=8)

    for axis in (analog, logic):
        if main["ready_at"] is not None:
            axis.axvline(main["ready_at"] * 1e9, color="0.4", linestyle=":", linewidth=0.9)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    if main["ready_at"] is not None:
        analog.annotate(f"READY {main['ready_ns']:.1f} ns after ENABLE", (main["ready_at"] * 1e9, 1.0),
                        xycoords=("data", "axes fraction"), xytext=(-4, -10), textcoords="offset points",
                        ha="right", fontsize=7)
    analog.set_xlim(nanoseconds[0], nanoseconds[-1])
    figure.tight_layout()
    save(figure, path, note)


def draw_quadrature(errors, limits, path, note):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    for corner, values in errors.items():
        axis.plot(CODES, values, "o-", color=corner_colour(corner), markersize=3.5, linewidth=1.0, label=corner)
    axis.axhline(limits["quadrature_deg"], color="tab:red", linewidth=1.0,
                 label=f"specification, {limits['quadrature_deg']:g} deg")
    axis.set_ylim(0, 1.15 * max(limits["quadrature_deg"], max(float(np.max(values)) for values in errors.values())))
    axis.set_xticks(CODES)
    axis.set_xlabel("Band code", fontsize=8)
    axis.set_ylabel("Quadrature error (deg)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="lower right", ncol=4)
    figure.tight_layout()
    save(figure, path, note)


def draw_phase_noise(phase_noise, limits, path, note):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    offsets = np.logspace(math.log10(OFFSET_RANGE_HZ[0]), math.log10(OFFSET_RANGE_HZ[1]), 61)
    for corner, pn_1mhz in phase_noise.items():
        axis.semilogx(offsets, leeson_line(pn_1mhz, offsets), color=corner_colour(corner), linewidth=1.2,
                      label=f"{corner}, {pn_1mhz:.1f} dBc/Hz at 1 MHz")
    axis.semilogx([1e6], [limits["pn_1mhz_dbc"]], "v", color="tab:red", markersize=7,
                  label=f"specification (stretch), {limits['pn_1mhz_dbc']:g} dBc/Hz at 1 MHz")
    axis.set_title("Leeson estimate from .noise", fontsize=9)
    axis.text(0.02, 0.04, "Holds in the 1/f$^2$ region only, because .noise gives\n"
              "no flicker corner of a running oscillator.", transform=axis.transAxes, fontsize=7)
    axis.set_xlabel("Offset from the carrier (Hz)", fontsize=8)
    axis.set_ylabel("Phase noise (dBc/Hz)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    save(figure, path, note)


# COMMAND LINE

def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", action="append", required=True, metavar="DIR",
                        help="run folder holding spec/BENCH/CORNER/, searched in the order given")
    parser.add_argument("-o", "--output", required=True, metavar="DIR", help="folder for the PNGs")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS),
                        help="corners to draw (default tt ss ff), the first giving the wake-up trace")
    parser.add_argument("--limits", default=str(LIMITS), help="the specification's limits file")
    arguments = parser.parse_args(argv[1:])

    try:
        limits = spec_limits(arguments.limits)
        tuning = load_tuning(arguments.run, arguments.corners)
        wakeups = load_wakeups(arguments.run, arguments.corners)
        errors = load_quadrature(arguments.run, arguments.corners)
        phase_noise = load_phase_noise(arguments.run, arguments.corners)

        output = pathlib.Path(arguments.output)
        output.mkdir(parents=True, exist_ok=True)
        note = f"Generated by scripts/datasheet_plots.py from {', '.join(arguments.run)}"
        draw_tuning(tuning, limits, output / "datasheet_tuning.png", note)
        draw_wakeup(wakeups, output / "datasheet_wakeup.png", note)
        draw_quadrature(errors, limits, output / "datasheet_quadrature.png", note)
        draw_phase_noise(phase_noise, limits, output / "datasheet_phase_noise.png", note)
    except (DatasheetError, MeasureError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
