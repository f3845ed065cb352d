#!/usr/bin/env python3
"""Fit of the Intaq real-number model on driven copies of the qvco netlist.

The I tank of qvco is held on a sine with a floating common mode, and the Q
tank on a sine a quarter period behind (lag) or ahead (lead). The I tank's
fundamental current against its voltage gives the admittance of every load on
it, lag and lead apart give the coupling from the Q core, and the inductor of
the top level closes the tank.
"""

import cmath
import math
import re

import numpy as np

from lo_measure import MeasureError, column, read_wrdata

CODES = 8
MID_CODE = 4
VTUNE_POINTS = (0.2, 0.85, 1.5)
MID_POINT = 1

# DRIVE PLAN
FIRST_GUESS_HZ = 2.36e9          # mid code, before anything is measured
CODE_STEP = 0.05                 # share of the mid-code capacitance for each code step, a first guess
SWING_GUESS = 0.6                # differential peak, V
SMALL_SWING = 0.04               # differential peak for the start-up conductance, V
AMPLITUDE_STEP = 0.93            # second amplitude, as a share of the first
FREQUENCY_STEP = 0.97            # second frequency at mid code, as a share of the first
SMALL_TIME = 10e-9               # start-up segment, read before the swing settles anything
RAMP_TIME = 4e-9                 # raised-cosine rise of the drive
SETTLE_MID = 120e-9              # body and bias settling at mid code
SETTLE_CODE = 50e-9              # the same at the other codes, which start from the mid-code state
SEGMENT_TIME = 6e-9
EDGE_TIME = 1.5e-9
READ_TIME = 4e-9                 # each segment is read over its last 4 ns

# DETECTOR
# These two are design values of the detector and comparator, not fitted: the
# replica offset of about 32 mV against a HOLD rise of about 78% of the peak,
# and the fall of the hold and replica nodes from VDD after DET_EN.
DET_THRESHOLD_V = 0.041
DET_SETTLE_S = 40e-9


class FitError(Exception):
    pass


# TOP-LEVEL INDUCTOR

def inductor_from_netlist(text):
    """Series inductance and total series loss of the I tank in intaq_core."""
    body = re.search(r"^\.subckt\s+intaq_core\b.*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise FitError("no intaq_core subcircuit")
    values = {}
    for name in ("rli1", "li", "rli2"):
        match = re.search(rf"^{name}\s+\S+\s+\S+\s+(\S+)\s*$", body.group(0), re.M | re.I)
        if not match:
            raise FitError(f"intaq_core has no element {name}")
        values[name] = spice_number(match.group(1))
    return values["li"], values["rli1"] + values["rli2"]


def spice_number(text):
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
              "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise FitError(f"not a number: {text}")
    return float(match.group(1)) * scales.get(match.group(2), 1.0)


def inductor_admittance(frequency, inductance, resistance):
    return 1.0 / (resistance + 2j * math.pi * frequency * inductance)


def loss_conductance(frequency, inductance, resistance):
    return inductor_admittance(frequency, inductance, resistance).real


def resonance(inductance, resistance, capacitance):
    """Where the admittance of C beside L with its series loss is real."""
    return math.sqrt(1 - resistance ** 2 * capacitance / inductance) / (2 * math.pi * math.sqrt(inductance * capacitance))


# DRIVE SOURCES

def drive_sources(segments):
    """PWL sources of one run and the read window of each segment.

    Each segment is a dict of duration, frequency, amplitude (differential
    peak), q_deg (Q phase against I, -90 for lag) and vtune. The phase is
    integrated, so it stays continuous where the frequency steps.
    """
    if not segments:
        raise FitError("no segments")
    time, phase = 0.0, 0.0
    points = {"phase": [(0.0, 0.0)], "ampi": [(0.0, 0.0)], "ampq": [(0.0, 0.0)],
              "qoff": [(0.0, math.radians(segments[0]["q_deg"]))],
              "vtune": [(0.0, segments[0]["vtune"])]}
    windows = []
    for index, segment in enumerate(segments):
        edge = RAMP_TIME if index == 0 else EDGE_TIME
        if segment["duration"] <= edge + READ_TIME:
            raise FitError("a segment is shorter than its edge and read window")
        start = time
        levels = {"ampi": segment["amplitude"], "ampq": segment["amplitude"],
                  "qoff": math.radians(segment["q_deg"]), "vtune": segment["vtune"]}
        for name, level in levels.items():
            points[name].append((start + edge, level))
        time += segment["duration"]
        phase += 2 * math.pi * segment["frequency"] * segment["duration"]
        points["phase"].append((time, phase))
        for name, level in levels.items():
            points[name].append((time, level))
        windows.append((time - READ_TIME, time))

    def pwl(name):
        return " ".join(f"{t:.6e} {v:.9e}" for t, v in points[name])

    # The first segment rises along a raised cosine, so the coupling
    # capacitors start without a step.
    ramp = f"(time < {RAMP_TIME:.3e} ? 0.5 - 0.5 * cos(pi * time / {RAMP_TIME:.3e}) : 1)"
    text = f"""vphase phase 0 pwl({pwl("phase")})
vampi ampi 0 pwl({pwl("ampi")})
vampq ampq 0 pwl({pwl("ampq")})
vqoff qoff 0 pwl({pwl("qoff")})
vtune vtune 0 pwl({pwl("vtune")})
bip ip cmi v = {ramp} * 0.5 * v(ampi) * sin(v(phase))
bin cmi in v = {ramp} * 0.5 * v(ampi) * sin(v(phase))
bqp qp cmq v = {ramp} * 0.5 * v(ampq) * sin(v(phase) + v(qoff))
bqn cmq qn v = {ramp} * 0.5 * v(ampq) * sin(v(phase) + v(qoff))
"""
    return text, windows, time


# MEASUREMENT

def fundamental(time, values, frequency, start, stop):
    """Complex amplitude at frequency over the whole cycles in [start, stop]."""
    cycles = math.floor((stop - start) * frequency)
    if cycles < 2:
        raise FitError(f"fewer than 2 cycles between {start:g} and {stop:g} s")
    stop = start + cycles / frequency
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise FitError(f"window {start:g} to {stop:g} s lies outside the run")
    grid = np.linspace(start, stop, 200 * cycles, endpoint=False)
    samples = np.interp(grid, time, values)
    return 2.0 * np.mean(samples * np.exp(-2j * math.pi * frequency * grid))


def window_mean(time, values, start, stop):
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 10:
        raise FitError(f"window {start:g} to {stop:g} s holds no data")
    return float(np.mean(values[keep]))


def read_segments(path, segments, windows):
    """Admittance, amplitude, common mode and supply current of each segment.

    The load current is the current that the drive pushes into IP, which is
    minus the branch current of the source bip.
    """
    try:
        time, columns = read_wrdata(path)
        current = -column(columns, "i(bip)", path)
        volts = column(columns, "v(ip)", path) - column(columns, "v(in)", path)
        common = column(columns, "v(cmi)", path)
        supply = -column(columns, "i(vdd)", path)
    except MeasureError as error:
        raise FitError(str(error))
    results = []
    for segment, (start, stop) in zip(segments, windows):
        frequency = segment["frequency"]
        voltage = fundamental(time, volts, frequency, start, stop)
        if abs(voltage) < 0.5 * segment["amplitude"]:
            raise FitError(f"{path}: the tank does not follow the drive")
        results.append({**segment, "admittance": fundamental(time, current, frequency, start, stop) / voltage,
                        "swing": abs(voltage), "vcm": window_mean(time, common, start, stop),
                        "idd": window_mean(time, supply, start, stop)})
    return results


def coupling(lag, lead):
    """Own admittance and coupling Y21 from the lag and lead admittances.

    The I tank carries Y V_I + Y21 V_Q with V_Q = -j V_I (lag) or +j V_I (lead).
    """
    return 0.5 * (lag + lead), 0.5j * (lag - lead)


# OPERATING POINT

def solve_linear(points, variables):
    """Least-squares complex plane Y = Y0 + sum slope * (x - x0) through points."""
    base = points[0]
    rows = [[1.0] + [point[name] - base[name] for name in variables] for point in points]
    values = [point["admittance"] for point in points]
    if len(points) < len(variables) + 1:
        raise FitError("too few points for the slopes")
    solution, _, rank, _ = np.linalg.lstsq(np.array(rows, dtype=complex), np.array(values), rcond=None)
    if rank < len(variables) + 1:
        raise FitError("the points do not separate the slopes")
    return base, solution


def balance(base, solution, variables, inductance, resistance, frequency_slope=None):
    """Swing and frequency where the drive would deliver no current.

    Solves Y(A, f) + Y_L(f) = 0 with Y linear in A (and in f, from the points
    or from frequency_slope).
    """
    amplitude, frequency = base["amplitude"], base["frequency"]
    slopes = dict(zip(variables, solution[1:]))
    if "frequency" not in slopes:
        slopes["frequency"] = frequency_slope if frequency_slope is not None else 0.0

    def admittance(a, f):
        return solution[0] + slopes["amplitude"] * (a - base["amplitude"]) + slopes["frequency"] * (f - base["frequency"])

    for _ in range(40):
        # Frequency from the susceptance, then swing from the conductance.
        low, high = 0.5 * frequency, 1.5 * frequency
        for _ in range(80):
            middle = 0.5 * (low + high)
            value = (admittance(amplitude, middle) + inductor_admittance(middle, inductance, resistance)).imag
            if value > 0:
                high = middle
            else:
                low = middle
        frequency = 0.5 * (low + high)
        slope = slopes["amplitude"].real
        if slope <= 0:
            raise FitError("the conductance does not rise with the swing, so no swing is stable")
        residue = (admittance(amplitude, frequency) + inductor_admittance(frequency, inductance, resistance)).real
        step = -residue / slope
        amplitude += step
        if amplitude <= 0:
            raise FitError("no positive swing balances the tank")
        if abs(step) < 1e-7 * amplitude:
            break
    return amplitude, frequency, admittance(amplitude, frequency)


def fit_parameters(runs, inductance, resistance, vdd, power):
    """Model parameters from the segment results of every code.

    runs[code] holds the read segments; each segment carries a "role": lag,
    low (lower swing), lead, slow (lower frequency, mid code), small
    (start-up swing, mid code) or vtune0 and vtune2 (tuning ends, lag).
    """
    params = {"vdd_v": vdd}
    for point, vtune in enumerate(VTUNE_POINTS):
        params[f"vtune_v.{point}"] = vtune

    if MID_CODE not in runs:
        raise FitError("no run at the mid code")
    excess_slope = 0.0
    for code in [MID_CODE] + [c for c in range(CODES) if c != MID_CODE]:
        if code not in runs:
            raise FitError(f"no run at code {code}")
        roles = {segment["role"]: segment for segment in runs[code]}
        for role in ("lag", "low", "lead", "vtune0", "vtune2"):
            if role not in roles:
                raise FitError(f"code {code} has no {role} segment")
        points = [roles["lag"], roles["low"]]
        variables = ["amplitude"]
        if code == MID_CODE:
            if "slow" not in roles or "small" not in roles:
                raise FitError("the mid code needs its slow and small segments")
            points.append(roles["slow"])
            variables.append("frequency")
        base, solution = solve_linear(points, variables)

        # Frequency slope of the admittance: measured at the mid code, and
        # elsewhere its capacitive part scaled to the code's own susceptance.
        lag_point = roles["lag"]
        capacitive = 1j * lag_point["admittance"].imag / lag_point["frequency"]
        if code == MID_CODE:
            frequency_slope = solution[2]
            excess_slope = frequency_slope - capacitive
        else:
            frequency_slope = capacitive + excess_slope
        swing, frequency, lag = balance(base, solution, variables, inductance, resistance, frequency_slope)

        # Coupling, at the drive's swing and frequency
        _, y21 = coupling(roles["lag"]["admittance"], roles["lead"]["admittance"])
        omega = 2 * math.pi * frequency
        if code == MID_CODE:
            params["inductance_h"] = inductance
            params["inductor_ohm"] = resistance
            params["vcm_v"] = roles["lag"]["vcm"]
            params["idd_run_a"] = idd_at(roles["lag"], roles["low"], swing)
            small = roles["small"]["admittance"]
            params["loop_gain"] = -small.real / loss_conductance(roles["small"]["frequency"], inductance, resistance)

        # Capacitance at each tuning point with the coupling removed: the
        # lag-state susceptance at the balanced swing and frequency, plus Re(Y21).
        amplitude_slope = solution[1]
        for point, role in enumerate(("vtune0", "lag", "vtune2")):
            if role == "lag":
                susceptance = lag.imag
            else:
                entry = roles[role]
                shifted = (entry["admittance"] + amplitude_slope * (swing - entry["amplitude"])
                           + frequency_slope * (frequency - entry["frequency"]))
                susceptance = shifted.imag
            params[f"capacitance_f.{code}.{point}"] = (susceptance + y21.real) / omega

        # m and Q against the inductor's loss at the tank's own resonance
        capacitance = params[f"capacitance_f.{code}.{MID_POINT}"]
        natural = resonance(inductance, resistance, capacitance)
        conductance = loss_conductance(natural, inductance, resistance)
        params[f"coupling_m.{code}"] = abs(y21) / conductance
        params[f"coupling_deg.{code}"] = math.degrees(cmath.phase(y21))
        params[f"tank_q.{code}"] = 2 * math.pi * natural * capacitance / conductance
        params[f"swing_v.{code}"] = swing
        params[f"frequency_hz.{code}"] = frequency

    params["idd_pd_a"] = power["idd_pd"]
    params["bias_tau_s"] = power["tau"]
    params["det_threshold_v"] = DET_THRESHOLD_V
    params["det_settle_s"] = DET_SETTLE_S
    return params


def idd_at(first, second, swing):
    """Supply current at a swing, linear between two segments."""
    share = (swing - first["swing"]) / (second["swing"] - first["swing"])
    return first["idd"] + share * (second["idd"] - first["idd"])


# POWER-DOWN AND BIAS RAMP

def power_figures(path, enable_at, settle):
    """Power-down current before ENABLE, and the time constant of the rise after it."""
    try:
        time, columns = read_wrdata(path)
        supply = -column(columns, "i(vdd)", path)
    except MeasureError as error:
        raise FitError(str(error))
    if time[-1] < enable_at + settle:
        raise FitError(f"{path}: the run ends before the tails settle")
    idle = window_mean(time, supply, 0.5 * enable_at, 0.95 * enable_at)
    final = window_mean(time, supply, time[-1] - 0.2 * settle, time[-1])
    if final <= idle:
        raise FitError(f"{path}: the supply current does not rise after ENABLE")
    level = idle + (1 - math.exp(-1)) * (final - idle)
    after = time > enable_at
    above = np.nonzero(supply[after] >= level)[0]
    if len(above) == 0:
        raise FitError(f"{path}: the supply current never reaches 63% of its rise")
    return {"idd_pd": idle, "tau": float(time[after][above[0]] - enable_at)}


# PARAMETER FILE

def write_params(path, params, header):
    with open(path, "w") as handle:
        for line in header:
            handle.write(f"# {line}\n")
        for name in sorted(params):
            handle.write(f"{name} {params[name]:.9e}\n")


def read_params(path):
    params = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise FitError(f"{path}: {error.strerror}")
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2:
            raise FitError(f"{path}:{number}: garbled line")
        try:
            params[fields[0]] = float(fields[1])
        except ValueError:
            raise FitError(f"{path}:{number}: not a number")
    return params
