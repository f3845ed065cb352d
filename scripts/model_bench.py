#!/usr/bin/env python3
"""Model testbench at one corner: fit, model run and transistor comparison.

Run by signoff in the project's root with SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR and SIGNOFF_VDD set. The fit drives qvco's own pins. The
comparison runs the whole core through the top level at the mid code, and is
never used by the fit.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import model_fit as fit
from datasheet_plots import DatasheetError, read_model_tune
from lo_measure import MeasureError, column, crossings, read_wrdata
from startup_loop import LEVELS_ABOVE, LoopError, kit_cells, used_kit_cells

ROOT = Path(__file__).resolve().parent.parent

# COMPARISON RUN
CORE_TIME = 200e-9               # the bodies settle through their bias resistors for about 150 ns
CORE_WINDOW = 40e-9              # the frequency is read over the last 40 ns
POWER_ENABLE_AT = 20e-9
POWER_SETTLE = 300e-9            # the tail mirror's gate ramps for about 150 ns


class BenchError(Exception):
    pass


# DECKS

def deck(title, header, netlist, body, saves, output, stop, step=10e-12, commands=""):
    return f"""{title}
.include {header}
.include {netlist}
{body}
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
{commands}save {saves}
tran {step:.3e} {stop:.6e} 0 {step:.3e}
wrdata {output} {saves}
.endc
.end
"""


def code_levels(code, vdd):
    return "\n".join(f"vc{bit} code{bit} 0 {vdd * ((code >> bit) & 1):.4f}" for bit in range(3))


def drive_deck(header, netlist, code, vdd, segments, output):
    sources, windows, stop = fit.drive_sources(segments)
    body = f""".include {ROOT}/benches/surroundings.spice
.include {ROOT}/spice/intaq.spice
.include {ROOT}/benches/model_drive.spice
ven en 0 {vdd}
{code_levels(code, vdd)}
{sources}"""
    text = deck(f"Intaq model fit, driven tanks at code {code}", header, netlist, body,
                "i(bip) v(ip) v(in) v(cmi) i(vdd)", output, stop)
    return text, windows


def power_deck(header, netlist, vdd, output):
    """Power-down, then ENABLE with the tanks held at no swing."""
    stop = POWER_ENABLE_AT + POWER_SETTLE
    body = f""".include {ROOT}/benches/surroundings.spice
.include {ROOT}/spice/intaq.spice
.include {ROOT}/benches/model_drive.spice
ven en 0 pwl(0 0 {POWER_ENABLE_AT:.4e} 0 {POWER_ENABLE_AT + 100e-12:.4e} {vdd})
{code_levels(fit.MID_CODE, vdd)}
vtune vtune 0 {fit.VTUNE_POINTS[fit.MID_POINT]}
vip ip cmi 0
vin cmi in 0
vqp qp cmq 0
vqn cmq qn 0"""
    return deck("Intaq model fit, power-down and bias ramp", header, netlist, body, "i(vdd)", output, stop, step=100e-12)


def core_deck(header, netlist, cells, code, vdd, output):
    """The whole transistor core through the top level, kicked into the wanted sense."""
    body = f"""{cells}
.param vtune={fit.VTUNE_POINTS[fit.MID_POINT]}
.param kick=3m
.param kick_i_at=1.0n
.param kick_q_at=1.1n
.include {ROOT}/benches/surroundings.spice
.include {ROOT}/spice/intaq.spice
.include {ROOT}/benches/running_core.spice"""
    levels = "".join(f"alter vc{bit} dc = {vdd * (1 - ((code >> bit) & 1)):.4f}\n" for bit in range(3))
    commands = "* The input drivers invert, so each source holds the opposite level.\n" + levels
    return deck(f"Intaq model comparison, whole core at code {code}", header, netlist, body,
                "v(ip) v(in) v(qp) v(qn)", output, CORE_TIME, commands=commands)


# RUNS

def run_ngspice(text, name, folder):
    path = folder / f"{name}.sp"
    path.write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log_text = (folder / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*error", log_text, re.M | re.I):
        raise BenchError(f"ngspice failed on {name}, see {folder / (name + '.log')}")


def segment(role, duration, frequency, amplitude, q_deg=-90.0, vtune=None):
    return {"role": role, "duration": duration, "frequency": frequency, "amplitude": amplitude,
            "q_deg": q_deg, "vtune": fit.VTUNE_POINTS[fit.MID_POINT] if vtune is None else vtune}


def plan(code, frequency, swing):
    """Segments of one code: settle in the wanted sense, then the variations."""
    low, high = fit.VTUNE_POINTS[0], fit.VTUNE_POINTS[-1]
    steps = []
    if code == fit.MID_CODE:
        steps.append(segment("small", fit.SMALL_TIME, frequency, fit.SMALL_SWING))
    settle = fit.SETTLE_MID if code == fit.MID_CODE else fit.SETTLE_CODE
    steps.append(segment("lag", settle, frequency, swing))
    steps.append(segment("low", fit.SEGMENT_TIME, frequency, swing * fit.AMPLITUDE_STEP))
    if code == fit.MID_CODE:
        steps.append(segment("slow", fit.SEGMENT_TIME, frequency * fit.FREQUENCY_STEP, swing))
    steps.append(segment("lead", fit.SEGMENT_TIME, frequency, swing, q_deg=90.0))
    steps.append(segment("vtune0", fit.SEGMENT_TIME, frequency, swing, vtune=low))
    steps.append(segment("vtune2", fit.SEGMENT_TIME, frequency, swing, vtune=high))
    return steps


def guess_frequency(code, measured, inductance, resistance):
    """Drive frequency of a code from the capacitance of the codes already fitted."""
    codes = sorted(measured)
    if len(codes) >= 2:
        slope, offset = np.polyfit(codes, [measured[c] for c in codes], 1)
        capacitance = offset + slope * code
    else:
        capacitance = measured[codes[0]] * (1 + fit.CODE_STEP * (code - codes[0]))
    return fit.resonance(inductance, resistance, capacitance)


def core_frequency(path, stop):
    """Frequency of the I outputs over the comparison window, and over the window before it."""
    try:
        time, columns = read_wrdata(path)
        differential = column(columns, "v(ip)", path) - column(columns, "v(in)", path)
    except MeasureError as error:
        raise BenchError(str(error))
    figures = []
    for start in (stop - 2 * CORE_WINDOW, stop - CORE_WINDOW):
        keep = (time >= start) & (time <= start + CORE_WINDOW)
        edges = crossings(time[keep], differential[keep], True)
        if len(edges) < 20 or np.ptp(differential[keep]) < 0.1:
            raise BenchError(f"{path}: the core does not oscillate between {start:g} and {start + CORE_WINDOW:g} s")
        figures.append((len(edges) - 1) / (edges[-1] - edges[0]))
    return figures[1], figures[0]


def run_model(folder, params_path):
    binary = folder / "intaq_model_sweep.vvp"
    compile_command = ["iverilog", "-g2012", f'-DINTAQ_PARAMS="{params_path}"', "-o", str(binary),
                       str(ROOT / "model/intaq_model.sv"), str(ROOT / "model/intaq_model_sweep.sv")]
    for command in (compile_command, ["vvp", "-n", binary.name]):
        with open(folder / "model.log", "a") as log:
            result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            raise BenchError(f"{command[0]} failed, see {folder / 'model.log'}")
    try:
        curves = read_model_tune(folder / "model_tune.csv")
    except DatasheetError as error:
        raise BenchError(str(error))
    return curves


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ.get("SIGNOFF_CORNER", "")
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    except (KeyError, ValueError) as error:
        raise BenchError(f"signoff environment incomplete: {error}")
    if "SPICE_USERINIT_DIR" not in os.environ:
        raise BenchError("SPICE_USERINIT_DIR is not set, so ngspice would miss signoff's start-up file")
    folder.mkdir(parents=True, exist_ok=True)
    inductance, resistance = fit.inductor_from_netlist((ROOT / "spice/intaq.spice").read_text())

    # DRIVEN TANKS
    # Mid code first, then outward, each code's drive frequency guessed from
    # the capacitance of the codes before it.
    runs, measured = {}, {}
    order = [fit.MID_CODE] + sorted((c for c in range(fit.CODES) if c != fit.MID_CODE),
                                    key=lambda c: (abs(c - fit.MID_CODE), c))
    swing = fit.SWING_GUESS * vdd / 1.8
    for code in order:
        frequency = fit.FIRST_GUESS_HZ if not measured else guess_frequency(code, measured, inductance, resistance)
        segments = plan(code, frequency, swing)
        text, windows = drive_deck(header, netlist, code, vdd, segments, f"drive_c{code}.txt")
        run_ngspice(text, f"drive_c{code}", folder)
        runs[code] = fit.read_segments(folder / f"drive_c{code}.txt", segments, windows)
        lag = next(item for item in runs[code] if item["role"] == "lag")
        measured[code] = lag["admittance"].imag / (2 * math.pi * lag["frequency"])

    # POWER-DOWN AND BIAS RAMP
    run_ngspice(power_deck(header, netlist, vdd, "power.txt"), "power", folder)
    power = fit.power_figures(folder / "power.txt", POWER_ENABLE_AT, POWER_SETTLE)

    # FIT AND MODEL
    params = fit.fit_parameters(runs, inductance, resistance, vdd, power)
    params_path = folder / "intaq_model.params"
    fit.write_params(params_path, params, [
        f"Intaq model parameters at corner {corner}, {vdd} V.",
        "Generated by scripts/model_bench.py from the driven qvco runs beside this file.",
        "det_threshold_v and det_settle_s are detector design values, not fitted."])
    curves = run_model(folder, params_path)
    vtune, frequency = curves.get(fit.MID_CODE, (np.array([]), np.array([])))
    mid = np.nonzero(np.isclose(vtune, fit.VTUNE_POINTS[fit.MID_POINT], atol=1e-6))[0]
    if len(mid) != 1:
        raise BenchError("the model sweep has no mid-code point")
    model_hz = float(frequency[mid[0]]) * 1e9

    # TRANSISTOR COMPARISON
    cells = kit_cells(Path(pdk) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
                      used_kit_cells(ROOT / path for path in LEVELS_ABOVE))
    run_ngspice(core_deck(header, netlist, cells, fit.MID_CODE, vdd, "core.txt"), "core", folder)
    core_hz, earlier_hz = core_frequency(folder / "core.txt", CORE_TIME)

    error = 100 * (model_hz - core_hz) / core_hz
    figures = {
        "freq_error_pct": abs(error),
        "freq_offset_pct": error,
        "model_ghz": model_hz / 1e9,
        "transistor_ghz": core_hz / 1e9,
        "transistor_drift_pct": 100 * (core_hz - earlier_hz) / earlier_hz,
        "coupling_m": params[f"coupling_m.{fit.MID_CODE}"],
        "coupling_deg": params[f"coupling_deg.{fit.MID_CODE}"],
        "tank_q": params[f"tank_q.{fit.MID_CODE}"],
        "swing_v": params[f"swing_v.{fit.MID_CODE}"],
        "loop_gain": params["loop_gain"],
        "idd_run_ma": 1e3 * params["idd_run_a"],
        "idd_pd_na": 1e9 * params["idd_pd_a"],
        "bias_tau_ns": 1e9 * params["bias_tau_s"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, LoopError, fit.FitError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
