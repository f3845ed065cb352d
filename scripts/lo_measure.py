#!/usr/bin/env python3

import argparse
import math
import sys

import numpy as np

DEAD_SWING = 0.05                # differential volts below which a core is dead
DEAD_ERROR_DEG = 180.0           # printed for a code that does not oscillate
BAND_LOW_GHZ = 2.36
BAND_HIGH_GHZ = 2.52
WRONG_LAG_DEG = 270.0            # Q leading I by a quarter period
MIN_DEPARTURE_DEG_NS = 1.0       # slower than this, a lag near 270 degrees counts as held
SENSE_SETTLE = 3e-9              # sense runs are read from this time on
CHECK_WINDOW = 100e-9            # end of a running window, for the body-current cross-check


class MeasureError(Exception):
    pass


# READING

def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}")
    if len(lines) < 3:
        raise MeasureError(f"{path}: no data")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number")
    data = np.array(rows)
    columns = {name.lower(): data[:, index] for index, name in enumerate(names)}
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, columns


def column(columns, name, path):
    try:
        return columns[name.lower()]
    except KeyError:
        raise MeasureError(f"{path}: no column {name}")


# JUNCTION LAW
# Saturation current densities of the kit's models at their 30 C reference:
# the BSIM4 source and drain junctions of nfet_01v8 and pfet_01v8 (A/um2 and
# A/um of sidewall without the gate edge) and the pw2dn and ps2dn well diodes.
# ngspice scales both well diodes with temperature alike, whatever their XTI,
# so 3 stands for both; it meets ngspice within 10% at 70 C. The well diodes
# stay reverse biased, so that is of no weight in the figures.

REFERENCE_K = 303.15
BOLTZMANN_EV = 8.617333e-5


class Law:
    def __init__(self, area_density, sidewall_density, emission, xti, diode):
        self.area_density = area_density
        self.sidewall_density = sidewall_density
        self.emission = emission
        self.xti = xti
        self.diode = diode


LAWS = {
    "nfet": Law(2.75e-15, 6.0e-16, 1.2928, 2.0, False),
    "pfet": Law(2.1483e-17, 8.04e-16, 1.3632, 5.2, False),
    "pw2dn": Law(1.4693e-17, 7.41e-18, 1.0791, 3.0, True),
    "ps2dn": Law(6.1049e-17, 8.1115e-16, 1.0791, 3.0, True),
}

# Drawn junctions of one pair device or well, from the extracted core: law,
# area in um2 and sidewall in um (the extracted perimeter less 28 NMOS fingers
# of 4.956 um or 36 PMOS fingers of 9.985 um of gate edge)
DRAWN = {
    "nmos_source": ("nfet", 23.825, 15.76),
    "nmos_drain": ("nfet", 23.825, 15.76),
    "pmos_source": ("pfet", 60.85, 22.70),
    "pmos_drain": ("pfet", 60.85, 22.70),
    "pwell": ("pw2dn", 169.485, 54.56),
    "nwell": ("ps2dn", 328.853, 73.62),
}

# Nets of each core in the testbenches
CORES = {
    "i": {"p": "v(ip)", "n": "v(in)", "tail": "v(xcore.taili)",
          "bnp": "v(xcore.bnip)", "bnn": "v(xcore.bnin)", "bpp": "v(xcore.bpip)", "bpn": "v(xcore.bpin)",
          "tail_current": "@m.xcore.xbias.xmtli.msky130_fd_pr__nfet_01v8[id]"},
    "q": {"p": "v(qp)", "n": "v(qn)", "tail": "v(xcore.tailq)",
          "bnp": "v(xcore.bnqp)", "bnn": "v(xcore.bnqn)", "bpp": "v(xcore.bpqp)", "bpn": "v(xcore.bpqn)",
          "tail_current": "@m.xcore.xbias.xmtlq.msky130_fd_pr__nfet_01v8[id]"},
}
SUPPLY = "v(vdd)"
VBN_SOURCE = ("@m.xcore.xbias.xmpbn.msky130_fd_pr__pfet_01v8[id]", "@r.xcore.xbias.xrvbn.rbody[i]")
VBP_SINK = ("@m.xcore.xbias.xmsbp.msky130_fd_pr__nfet_01v8[id]", "@r.xcore.xbias.xrvbp.rbody[i]")


def band_gap(kelvin):
    return 1.16 - 7.02e-4 * kelvin ** 2 / (kelvin + 1108.0)


def junction_current(law_name, volts, area, sidewall, temp_c):
    """Forward current of one junction by the kit's law; negative in reverse."""
    if law_name not in LAWS:
        raise MeasureError(f"no junction law {law_name}")
    law = LAWS[law_name]
    kelvin = temp_c + 273.15
    thermal = BOLTZMANN_EV * kelvin
    ratio = kelvin / REFERENCE_K
    if law.diode:
        scale = math.exp((ratio - 1.0) * 1.17 / (law.emission * thermal)) * ratio ** (law.xti / law.emission)
    else:
        exponent = (band_gap(REFERENCE_K) / (BOLTZMANN_EV * REFERENCE_K) - band_gap(kelvin) / thermal
                    + law.xti * math.log(ratio))
        scale = math.exp(exponent / law.emission)
    saturation = scale * (law.area_density * area + law.sidewall_density * sidewall)
    argument = np.minimum(np.asarray(volts, dtype=float) / (law.emission * thermal), 80.0)
    return saturation * np.expm1(argument)


def core_junctions(columns, core, temp_c, path):
    """Each junction current of one core, positive where it conducts.

    Body currents leave the NMOS bodies and enter the PMOS bodies.
    """
    nets = {name: column(columns, net, path) for name, net in CORES[core].items() if name != "tail_current"}
    supply = column(columns, SUPPLY, path)
    currents = {}
    for side, drain in (("p", nets["p"]), ("n", nets["n"])):
        body_n, body_p = nets["bn" + side], nets["bp" + side]
        biases = {
            "nmos_source": body_n - nets["tail"],
            "nmos_drain": body_n - drain,
            "pwell": body_n - supply,
            "pmos_source": supply - body_p,
            "pmos_drain": drain - body_p,
            "nwell": -body_p,
        }
        for name, volts in biases.items():
            law, area, sidewall = DRAWN[name]
            currents[f"{core}_{side}_{name}"] = junction_current(law, volts, area, sidewall, temp_c)
    return currents


def mean(time, values):
    return float(np.trapezoid(values, time) / (time[-1] - time[0]))


# CROSSINGS AND PHASE

def crossings(time, signal, rising=True):
    """Times where signal crosses zero, by linear interpolation."""
    before, after = signal[:-1], signal[1:]
    if rising:
        index = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        index = np.nonzero((before > 0) & (after <= 0))[0]
    fraction = before[index] / (before[index] - after[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def lag_degrees(lead_edges, lag_edges, period):
    """Mean delay from each lead edge to the next lag edge, in degrees of period."""
    delays = []
    for edge in lead_edges:
        later = lag_edges[lag_edges > edge]
        if len(later):
            delays.append((later[0] - edge) / period * 360.0)
    if not delays:
        raise MeasureError("no edge pairs")
    return float(np.mean(delays))


def quadrature(time, in_phase, quadrature_phase, min_cycles=4):
    """Frequency, Q lag behind I in degrees, error from 90 degrees, wrong sense.

    Returns None where either signal does not swing or cross often enough.
    """
    if np.ptp(in_phase) < DEAD_SWING or np.ptp(quadrature_phase) < DEAD_SWING:
        return None
    i_rise = crossings(time, in_phase, True)
    i_fall = crossings(time, in_phase, False)
    q_rise = crossings(time, quadrature_phase, True)
    q_fall = crossings(time, quadrature_phase, False)
    if min(len(i_rise), len(q_rise), len(i_fall), len(q_fall)) < min_cycles:
        return None
    period = float(np.mean(np.diff(i_rise)))
    lag = 0.5 * (lag_degrees(i_rise, q_rise, period) + lag_degrees(i_fall, q_fall, period))
    return {
        "frequency": 1.0 / period,
        "lag_deg": lag,
        "error_deg": abs(lag - 90.0),
        "wrong_sense": lag > 180.0,
    }


def window(time, columns, start):
    keep = time >= start
    if np.count_nonzero(keep) < 10:
        raise MeasureError(f"window from {start:g} s holds no data")
    return time[keep], {name: values[keep] for name, values in columns.items()}


# FIGURES

def lo_figures(path, settle_fraction=0.5, temp_c=None):
    """Quadrature figures of one kicked run over its last part.

    With temp_c, the largest junction current of each core is taken as a
    share of that core's mean tail current in the same window.
    """
    time, columns = read_wrdata(path)
    start = time[0] + settle_fraction * (time[-1] - time[0])
    time, columns = window(time, columns, start)
    i_diff = column(columns, "v(ip)", path) - column(columns, "v(in)", path)
    q_diff = column(columns, "v(qp)", path) - column(columns, "v(qn)", path)
    result = quadrature(time, i_diff, q_diff)
    swing_i = float(np.ptp(i_diff))
    swing_q = float(np.ptp(q_diff))
    figures = {
        "swing_mvpp": 1e3 * min(swing_i, swing_q),
        "imbalance_pct": 100.0 * abs(swing_i - swing_q) / max(0.5 * (swing_i + swing_q), 1e-12),
        "junction_pct": None,
    }
    if temp_c is not None:
        figures["junction_pct"] = junction_share(time, columns, temp_c, path)
    if result is None:
        figures.update(frequency=None, lag_deg=None, error_deg=DEAD_ERROR_DEG, wrong_sense=True)
    else:
        figures.update(frequency=result["frequency"], lag_deg=result["lag_deg"],
                       error_deg=result["error_deg"], wrong_sense=result["wrong_sense"])
    return figures


def tail_current(time, columns, core, path, keep=slice(None)):
    """Mean tail current of one core, over the samples that keep selects."""
    tail = mean(time[keep], np.abs(column(columns, CORES[core]["tail_current"], path)[keep]))
    if tail <= 0:
        raise MeasureError(f"{path}: core {core} carries no tail current")
    return tail


def peak_share(currents, tail):
    """Largest of a core's junction currents in percent of its tail current."""
    return 100.0 * max(float(np.max(np.abs(values))) for values in currents.values()) / tail


def junction_share(time, columns, temp_c, path):
    """Largest junction current in percent of its own core's mean tail current."""
    return max(peak_share(core_junctions(columns, core, temp_c, path), tail_current(time, columns, core, path))
               for core in CORES)


def lag_track(time, in_phase, quadrature_phase):
    """Lag of Q behind I in degrees at each rising crossing of I, by the local period."""
    i_rise = crossings(time, in_phase, True)
    q_rise = crossings(time, quadrature_phase, True)
    instants, lags = [], []
    for edge, next_edge in zip(i_rise[:-1], i_rise[1:]):
        later = q_rise[q_rise > edge]
        if not len(later):
            break
        instants.append(edge)
        lags.append(((later[0] - edge) / (next_edge - edge) * 360.0) % 360.0)
    return np.array(instants), np.array(lags)


def departure_rate(path, settle=SENSE_SETTLE):
    """Rate in deg/ns at which the lag moves away from the wrong sense.

    A fit over the run after settle; None where the run has too few cycles.
    """
    time, columns = read_wrdata(path)
    i_diff = column(columns, "v(ip)", path) - column(columns, "v(in)", path)
    q_diff = column(columns, "v(qp)", path) - column(columns, "v(qn)", path)
    if np.ptp(i_diff) < DEAD_SWING or np.ptp(q_diff) < DEAD_SWING:
        return None
    instants, lags = lag_track(time, i_diff, q_diff)
    keep = instants >= settle
    if np.count_nonzero(keep) < 6:
        return None
    distance = np.abs((lags[keep] - WRONG_LAG_DEG + 180.0) % 360.0 - 180.0)
    slope = np.polyfit(instants[keep] * 1e9, distance, 1)[0]
    return float(slope)


def sense_figures(runs, sense_paths):
    """Points in the wrong sense, and the slowest departure from it.

    runs are the wanted-sense figures and sense_paths the sense runs of the
    same points in the same order. A point counts where its wanted-sense run
    settles with Q leading, or where its sense run does not leave 270 degrees
    at MIN_DEPARTURE_DEG_NS or faster.
    """
    if len(runs) != len(sense_paths):
        raise MeasureError(f"{len(runs)} wanted-sense runs but {len(sense_paths)} sense runs")
    rates = [departure_rate(path) for path in sense_paths]
    wrong = sum(1 for run, rate in zip(runs, rates)
                if run["wrong_sense"] or rate is None or rate < MIN_DEPARTURE_DEG_NS)
    return wrong, min(-1.0 if rate is None else rate for rate in rates)


def quad_summary(paths, sense_paths, temp_c):
    runs = [lo_figures(path, temp_c=temp_c) for path in paths]
    wrong, slowest = sense_figures(runs, sense_paths)
    return {
        "error_deg": max(run["error_deg"] for run in runs),
        "wrong_sense": wrong,
        "departure_deg_ns": slowest,
        "swing_mvpp": min(run["swing_mvpp"] for run in runs),
        "imbalance_pct": max(run["imbalance_pct"] for run in runs),
        "junction_pct": max(run["junction_pct"] for run in runs),
    }


def sensitivity_summary(base_paths, added_paths, added_ff):
    """Largest shift of the I/Q lag per femtofarad added to one tank node.

    base_paths and added_paths hold the same codes in the same order.
    """
    if len(base_paths) != len(added_paths) or not base_paths:
        raise MeasureError("base and added runs must pair up")
    if added_ff <= 0:
        raise MeasureError("the added capacitance must be positive")
    shifts, base_errors = [], []
    for base_path, added_path in zip(base_paths, added_paths):
        base, added = lo_figures(base_path), lo_figures(added_path)
        if base["lag_deg"] is None or added["lag_deg"] is None:
            raise MeasureError(f"{base_path} or {added_path} does not oscillate")
        shifts.append((added["lag_deg"] - base["lag_deg"]) / added_ff)
        base_errors.append(base["error_deg"])
    return {
        "deg_per_ff": max(shifts, key=abs),
        "error_base_deg": max(base_errors),
    }


def fundamental(time, values, frequency, cycles):
    """Complex amplitude at frequency over the last whole cycles of a run."""
    start = time[-1] - cycles / frequency
    if start < time[0]:
        raise MeasureError(f"the run is shorter than {cycles} cycles")
    keep = time >= start
    phase = np.exp(-2j * math.pi * frequency * time[keep])
    return 2.0 * np.trapezoid(values[keep] * phase, time[keep]) / (time[-1] - start)


def coupling_summary(drive_path, reference_path, frequency, cycles=20):
    """Coupling factor m and its phase from a tank held on its waveform.

    The pair's own fundamental current against the tank voltage gives its
    effective negative conductance; the current added by the body drive,
    against the drive voltage, gives the transadmittance Y21. m is |Y21| over
    that conductance, and the phase is the angle of -Y21, zero for an ideal
    inverting coupling and negative for a lag.
    """
    currents, volts = {}, {}
    for label, path in (("drive", drive_path), ("reference", reference_path)):
        time, columns = read_wrdata(path)
        current = 0.5 * (column(columns, "i(vp)", path) - column(columns, "i(vn)", path))
        currents[label] = fundamental(time, current, frequency, cycles)
        volts[label] = (fundamental(time, column(columns, "v(p)", path) - column(columns, "v(n)", path),
                                    frequency, cycles),
                        fundamental(time, column(columns, "v(dp)", path) - column(columns, "v(dn)", path),
                                    frequency, cycles))
    tank, drive = volts["reference"][0], volts["drive"][1]
    if abs(tank) < DEAD_SWING or abs(drive) < DEAD_SWING:
        raise MeasureError("the tank or the drive does not swing")
    conductance = (currents["reference"] / tank).real
    if conductance <= 0:
        raise MeasureError("the pair gives no negative conductance at this swing")
    transadmittance = (currents["drive"] - currents["reference"]) / drive
    return {
        "m": abs(transadmittance) / conductance,
        "phase_deg": math.degrees(np.angle(-transadmittance)),
        "pair_ms": 1e3 * conductance,
        "y21_ms": 1e3 * abs(transadmittance),
    }


def band_overlap(ranges, low=BAND_LOW_GHZ, high=BAND_HIGH_GHZ):
    """Least overlap in MHz of adjacent codes whose joint lies inside the band.

    ranges: (lowest, highest) frequency in GHz for each code, in code order.
    A code's upper neighbour in frequency is the next lower code. Where no
    joint touches the band, the least overlap of all pairs is returned.
    """
    overlaps, inside = [], []
    for code in range(1, len(ranges)):
        upper_low = ranges[code - 1][0]
        lower_high = ranges[code][1]
        overlap = (lower_high - upper_low) * 1e3
        overlaps.append(overlap)
        if min(upper_low, lower_high) <= high and max(upper_low, lower_high) >= low:
            inside.append(overlap)
    if not overlaps:
        raise MeasureError("fewer than two codes")
    return min(inside) if inside else min(overlaps)


def tune_summary(paths, sense_paths):
    """Files in code order, two tuning ends for each code, and their sense runs."""
    if len(paths) % 2:
        raise MeasureError("tune needs two runs for each code")
    runs = [lo_figures(path) for path in paths]
    wrong, slowest = sense_figures(runs, sense_paths)
    frequencies = [run["frequency"] for run in runs]
    live = [value / 1e9 for value in frequencies if value is not None]
    if not live:
        raise MeasureError("no run oscillates")
    ranges = []
    for code in range(len(paths) // 2):
        pair = [value / 1e9 for value in frequencies[2 * code:2 * code + 2] if value is not None]
        ranges.append((min(pair), max(pair)) if pair else (math.nan, math.nan))
    overlap = band_overlap(ranges)
    if math.isnan(overlap):
        overlap = -1e3
    return {
        "fmin_ghz": min(live),
        "fmax_ghz": max(live),
        "overlap_mhz": overlap,
        "wrong_sense": wrong,
        "departure_deg_ns": slowest,
    }


def error_at(time, columns, instant, path, cycles=3):
    """Quadrature error over a few cycles just after an instant."""
    i_diff = column(columns, "v(ip)", path) - column(columns, "v(in)", path)
    q_diff = column(columns, "v(qp)", path) - column(columns, "v(qn)", path)
    keep = (time >= instant) & (time <= instant + cycles * 2 / 2.4e9 + 2e-9)
    result = quadrature(time[keep], i_diff[keep], q_diff[keep], min_cycles=2)
    return DEAD_ERROR_DEG if result is None else result["error_deg"], result


def first_rise(time, signal, threshold):
    above = np.nonzero(signal > threshold)[0]
    return None if len(above) == 0 else float(time[above[0]])


def rises(time, signal, threshold):
    """Times where a logic signal goes above threshold, first sample high included."""
    high = signal > threshold
    index = np.nonzero(high[1:] & ~high[:-1])[0] + 1
    if high[0]:
        index = np.concatenate(([0], index))
    return time[index]


def falls(time, signal, threshold):
    high = signal > threshold
    return time[np.nonzero(high[:-1] & ~high[1:])[0] + 1]


def wake_junctions(time, columns, path, start, stop, temp_c):
    """Junction figures of a wake-up run against its running window.

    The largest junction current anywhere in the run, in percent of its own
    core's mean tail current while running, and the difference between the
    mean body conduction and the DC current that VBN delivers and VBP takes
    back over the last CHECK_WINDOW of the window, where the body bias has
    settled, in percent of the mean tail current.
    """
    running = (time >= start) & (time <= stop)
    settled = (time >= stop - CHECK_WINDOW) & (time <= stop)
    if np.count_nonzero(running) < 10 or stop - start < CHECK_WINDOW:
        raise MeasureError(f"{path}: no running window to take the tail current from")
    check_time = time[settled]
    shares, tails = [], []
    body_n = body_p = 0.0
    for core in CORES:
        currents = core_junctions(columns, core, temp_c, path)
        tail = tail_current(time, columns, core, path, running)
        tails.append(tail)
        shares.append(peak_share(currents, tail))
        for name, values in currents.items():
            average = mean(check_time, values[settled])
            if "_nmos_" in name or name.endswith("pwell"):
                body_n += average
            else:
                body_p += average
    delivered_n = sum(mean(check_time, column(columns, name, path)[settled]) for name in VBN_SOURCE)
    returned_p = sum(mean(check_time, column(columns, name, path)[settled]) for name in VBP_SINK)
    difference = max(abs(body_n - delivered_n), abs(body_p - returned_p))
    return {
        "junction_peak_pct": max(shares),
        "junction_check_pct": 100.0 * difference / float(np.mean(tails)),
    }


def wake_summary(paths, expected, vdd, temp_c):
    """Whole-circuit wake-up figures of runs holding several wake-ups.

    Each run is cut at each rise of ENABLE. expected names, for each piece in
    order over all runs, "ready" (READY must rise with the LO in quadrature
    and no TIMEOUT) or "timeout" (TIMEOUT must rise and READY never). The
    junction figures take their running window from 20 ns after the first
    READY to the next fall of ENABLE.
    """
    half = vdd / 2
    pieces = []
    for path in paths:
        time, columns = read_wrdata(path)
        starts = rises(time, column(columns, "v(enable)", path), half)
        for number, start in enumerate(starts):
            stop = starts[number + 1] if number + 1 < len(starts) else time[-1] + 1.0
            pieces.append((path, time, columns, start, (time >= start) & (time < stop)))
    if len(pieces) != len(expected):
        raise MeasureError(f"{len(pieces)} enable rises, {len(expected)} expected")
    function = 1
    errors, ready_times = [], []
    junctions = None
    for (path, time, columns, start, piece), expect in zip(pieces, expected):
        ready = column(columns, "v(ready)", path)[piece]
        timeout = column(columns, "v(timeout)", path)[piece]
        ready_rise = first_rise(time[piece], ready, half)
        timeout_high = bool(np.max(timeout) > half)
        if expect == "ready":
            if ready_rise is None or timeout_high:
                function = 0
                errors.append(DEAD_ERROR_DEG)
                ready_times.append(math.inf)
                continue
            error, result = error_at(time, columns, ready_rise, path)
            errors.append(error)
            ready_times.append((ready_rise - start) * 1e9)
            if result is None or result["wrong_sense"]:
                function = 0
            if junctions is None and temp_c is not None:
                ends = falls(time, column(columns, "v(enable)", path), half)
                ends = ends[ends > ready_rise]
                stop = ends[0] if len(ends) else time[-1]
                junctions = wake_junctions(time, columns, path, ready_rise + 20e-9, stop, temp_c)
        elif expect == "timeout":
            if ready_rise is not None or not timeout_high:
                function = 0
        else:
            raise MeasureError(f"unknown expectation {expect}")
    if not errors:
        raise MeasureError("no wake-up is expected to end in READY")
    figures = {
        "function": function,
        "ready_ns": max(ready_times),
        "error_at_ready_deg": max(errors),
    }
    if temp_c is not None:
        if junctions is None:
            raise MeasureError("no wake-up reached READY, so the junction figures have no running window")
        figures.update(junctions)
    return figures


# COMMAND LINE

def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main(argv):
    parser = argparse.ArgumentParser(description="Figures of the LO outputs from wrdata files")
    modes = parser.add_subparsers(dest="mode", required=True)
    quad = modes.add_parser("quad", help="wanted-sense and sense runs, one of each for each code")
    quad.add_argument("--temp", type=float, required=True, help="temperature in C")
    quad.add_argument("files", nargs="+")
    quad.add_argument("--sense", nargs="+", required=True)
    tune = modes.add_parser("tune", help="runs in code order, two tuning ends each, and their sense runs")
    tune.add_argument("files", nargs="+")
    tune.add_argument("--sense", nargs="+", required=True)
    single = modes.add_parser("single", help="one kicked run")
    single.add_argument("file")
    sensitivity = modes.add_parser("sensitivity", help="lag shift from capacitance on one node")
    sensitivity.add_argument("--added-ff", type=float, required=True)
    sensitivity.add_argument("--base", nargs="+", required=True)
    sensitivity.add_argument("--added", nargs="+", required=True)
    sensitivity.add_argument("--added-body", nargs="+", help="the same codes with the capacitance on a body node")
    coupling = modes.add_parser("coupling", help="tank held on its waveform, with and without body drive")
    coupling.add_argument("--frequency", type=float, required=True)
    coupling.add_argument("drive")
    coupling.add_argument("reference")
    wake = modes.add_parser("wake", help="whole-circuit wake-up runs")
    wake.add_argument("--vdd", type=float, required=True)
    wake.add_argument("--temp", type=float, help="temperature in C, for the junction figures")
    wake.add_argument("--expect", nargs="+", required=True, choices=["ready", "timeout"],
                      help="outcome of each wake-up in order")
    wake.add_argument("files", nargs="+")
    arguments = parser.parse_args(argv[1:])
    try:
        if arguments.mode == "quad":
            print_figures(quad_summary(arguments.files, arguments.sense, arguments.temp))
        elif arguments.mode == "tune":
            print_figures(tune_summary(arguments.files, arguments.sense))
        elif arguments.mode == "single":
            figures = lo_figures(arguments.file)
            print_figures({name: figures[name] for name in ("error_deg", "lag_deg", "frequency", "swing_mvpp")
                           if figures[name] is not None})
        elif arguments.mode == "coupling":
            print_figures(coupling_summary(arguments.drive, arguments.reference, arguments.frequency))
        elif arguments.mode == "sensitivity":
            figures = sensitivity_summary(arguments.base, arguments.added, arguments.added_ff)
            if arguments.added_body:
                body = sensitivity_summary(arguments.base, arguments.added_body, arguments.added_ff)
                figures["body_deg_per_ff"] = body["deg_per_ff"]
            print_figures(figures)
        else:
            print_figures(wake_summary(arguments.files, arguments.expect, arguments.vdd, arguments.temp))
    except MeasureError as error:
        print(f"lo_measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
