import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import lo_measure  # noqa: E402

CASES = ROOT / "tests" / "cases"
FREQUENCY = 2.4e9


# SYNTHETIC OUTPUTS

def write_lo(path, lag_deg, amplitude_i=0.8, amplitude_q=0.8, frequency=FREQUENCY,
             cycles=40, extra=None, step=None):
    """Four outputs about 0.9 V, Q lagging I by lag_deg, amplitudes differential peak to peak."""
    time = np.arange(0, cycles / frequency, step or 1 / frequency / 200)
    phase = 2 * math.pi * frequency * time
    lag = math.radians(lag_deg)
    columns = {
        "v(ip)": 0.9 + amplitude_i / 4 * np.sin(phase),
        "v(in)": 0.9 - amplitude_i / 4 * np.sin(phase),
        "v(qp)": 0.9 + amplitude_q / 4 * np.sin(phase - lag),
        "v(qn)": 0.9 - amplitude_q / 4 * np.sin(phase - lag),
    }
    columns.update(extra(time) if extra else {})
    return write_columns(path, time, columns)


def write_columns(path, time, columns):
    """A wrdata file with a header row, as the testbenches write it."""
    names = ["time"] + list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for index, instant in enumerate(time):
            values = [instant] + [columns[name][index] for name in names[1:]]
            handle.write(" ".join(f"{value:.9e}" for value in values) + "\n")
    return path


def quiet_junctions(tail=1.5e-3, body_n=0.2, tail_volts=0.0, supply=1.8, body_p=1.5):
    """Bias nets of both cores at steady levels and their tail currents."""
    def columns(time):
        level = np.ones_like(time)
        nets = {"v(vdd)": supply * level}
        for core in lo_measure.CORES.values():
            nets[core["tail"]] = tail_volts * level
            nets[core["bnp"]] = nets[core["bnn"]] = body_n * level
            nets[core["bpp"]] = nets[core["bpn"]] = body_p * level
            nets[core["tail_current"]] = tail * level
        for name in lo_measure.VBN_SOURCE + lo_measure.VBP_SINK:
            nets[name] = 0.0 * level
        return nets
    return columns


def junction(peak):
    """Quiet bias nets with the I core's P-side NMOS body forward biased to its source.

    The forward voltage is chosen so that the source junction at 30 C carries peak.
    """
    law, area, sidewall = lo_measure.DRAWN["nmos_source"]
    unit = lo_measure.junction_current(law, 0.4, area, sidewall, 30.0)
    emission = lo_measure.LAWS[law].emission
    forward = 0.4 + emission * lo_measure.BOLTZMANN_EV * 303.15 * math.log(peak / unit)
    base = quiet_junctions()

    def columns(time):
        nets = base(time)
        nets[lo_measure.CORES["i"]["bnp"]] = nets[lo_measure.CORES["i"]["tail"]] + forward
        return nets
    return columns


# JUNCTION LAW
# Known answers recorded from ngspice with the kit's models at 30 C and 70 C.

@pytest.mark.parametrize("law, volts, area, sidewall, temp, expected, tolerance", [
    ("nfet", 0.45, 23.2, 164.64 - 14 * 9.956282, 30.0, 4.810989e-08, 0.02),
    ("nfet", 0.45, 23.2, 164.64 - 14 * 9.956282, 70.0, 7.740072e-07, 0.02),
    ("nfet", 0.45, 20.3, 144.06 - 14 * 9.956282, 30.0, 3.566840e-08, 0.02),
    ("pfet", 0.45, 55.1, 391.02 - 36 * 9.985392, 30.0, 8.037485e-09, 0.03),
    ("pfet", 0.45, 55.1, 391.02 - 36 * 9.985392, 70.0, 1.499285e-07, 0.03),
    ("pw2dn", 0.5, 200.0, 60.0, 30.0, 1.707542e-07, 0.01),
    ("pw2dn", 0.5, 200.0, 60.0, 70.0, 4.104162e-06, 0.10),
    ("ps2dn", 0.5, 400.0, 100.0, 30.0, 5.326434e-06, 0.01),
    ("ps2dn", 0.5, 400.0, 100.0, 70.0, 1.305609e-04, 0.10),
])
def test_junction_law_meets_ngspice(law, volts, area, sidewall, temp, expected, tolerance):
    assert lo_measure.junction_current(law, volts, area, sidewall, temp) == pytest.approx(expected, rel=tolerance)


def test_reverse_junction_carries_at_most_its_saturation_current():
    reverse = lo_measure.junction_current("nfet", -1.0, 23.2, 25.0, 30.0)
    assert -1e-12 < reverse < 0


def test_unknown_junction_law_fails():
    with pytest.raises(lo_measure.MeasureError):
        lo_measure.junction_current("nokit", 0.4, 1.0, 1.0, 30.0)


# QUADRATURE


def test_lag_of_87_degrees_reads_3_degrees(tmp_path):
    figures = lo_measure.lo_figures(write_lo(tmp_path / "a.txt", 87, extra=junction(1e-6)))
    assert figures["error_deg"] == pytest.approx(3.0, abs=0.05)
    assert not figures["wrong_sense"]
    assert figures["frequency"] == pytest.approx(FREQUENCY, rel=1e-3)


def test_lag_of_93_degrees_reads_3_degrees(tmp_path):
    figures = lo_measure.lo_figures(write_lo(tmp_path / "a.txt", 93, extra=junction(1e-6)))
    assert figures["error_deg"] == pytest.approx(3.0, abs=0.05)
    assert not figures["wrong_sense"]


def test_q_leading_is_wrong_sense(tmp_path):
    figures = lo_measure.lo_figures(write_lo(tmp_path / "a.txt", -87, extra=junction(1e-6)))
    assert figures["wrong_sense"]
    assert figures["error_deg"] > 170


def test_dead_core_reads_worst(tmp_path):
    figures = lo_measure.lo_figures(write_lo(tmp_path / "a.txt", 90, amplitude_q=0.01,
                                             extra=junction(1e-6)))
    assert figures["error_deg"] == lo_measure.DEAD_ERROR_DEG
    assert figures["wrong_sense"]


def test_swing_junction_and_imbalance(tmp_path):
    figures = lo_measure.lo_figures(write_lo(tmp_path / "a.txt", 90, amplitude_i=0.8,
                                             amplitude_q=0.6, extra=junction(2e-6)), temp_c=30.0)
    assert figures["swing_mvpp"] == pytest.approx(600, rel=2e-3)
    assert figures["imbalance_pct"] == pytest.approx(100 * 0.2 / 0.7, rel=1e-2)
    assert figures["junction_pct"] == pytest.approx(100 * 2e-6 / 1.5e-3, rel=1e-2)


def test_junction_share_takes_its_own_tail(tmp_path):
    base = junction(2e-6)

    def halved_tail(time):
        nets = base(time)
        nets[lo_measure.CORES["i"]["tail_current"]] = nets[lo_measure.CORES["i"]["tail_current"]] / 2
        return nets
    figures = lo_measure.lo_figures(write_lo(tmp_path / "a.txt", 90, extra=halved_tail), temp_c=30.0)
    assert figures["junction_pct"] == pytest.approx(100 * 2e-6 / 0.75e-3, rel=1e-2)


def test_junction_without_tail_current_fails(tmp_path):
    base = quiet_junctions()

    def no_tail(time):
        nets = base(time)
        del nets[lo_measure.CORES["q"]["tail_current"]]
        return nets
    with pytest.raises(lo_measure.MeasureError):
        lo_measure.lo_figures(write_lo(tmp_path / "a.txt", 90, extra=no_tail), temp_c=30.0)


# SENSE

def write_track(path, lag_at, frequency=FREQUENCY, duration=14e-9, amplitude=0.8):
    """Outputs whose lag of Q behind I follows lag_at(time in ns), in degrees."""
    time = np.arange(0, duration, 1 / frequency / 200)
    phase = 2 * math.pi * frequency * time
    lag = np.radians(lag_at(time * 1e9))
    columns = {
        "v(ip)": 0.9 + amplitude / 4 * np.sin(phase),
        "v(in)": 0.9 - amplitude / 4 * np.sin(phase),
        "v(qp)": 0.9 + amplitude / 4 * np.sin(phase - lag),
        "v(qn)": 0.9 - amplitude / 4 * np.sin(phase - lag),
    }
    return write_columns(path, time, columns)


@pytest.mark.parametrize("start, rate, expected", [
    (300.0, 6.0, 6.0),     # leaves upward through 360
    (240.0, -6.0, 6.0),    # leaves downward through 180
    (300.0, -1.5, -1.5),   # returns to 270: held
    (240.0, 1.5, -1.5),    # returns from below: held
])
def test_departure_rate_reads_direction_and_rate(tmp_path, start, rate, expected):
    # the lag moves within each cycle, which reads a few percent low
    path = write_track(tmp_path / "s.txt", lambda ns: start + rate * ns)
    assert lo_measure.departure_rate(str(path)) == pytest.approx(expected, rel=0.06)


def test_departure_of_a_dead_run_is_none(tmp_path):
    path = write_track(tmp_path / "s.txt", lambda ns: 300 + 0 * ns, amplitude=0.01)
    assert lo_measure.departure_rate(str(path)) is None


def test_departure_needs_cycles_after_settling(tmp_path):
    path = write_track(tmp_path / "s.txt", lambda ns: 300 + 6 * ns, duration=3.5e-9)
    assert lo_measure.departure_rate(str(path)) is None


@pytest.mark.parametrize("order", [(1.0, 3.0), (3.0, 1.0)])
def test_quad_takes_the_worst_code(tmp_path, order):
    # the smallest swing and the largest junction current sit on the code with the smaller error
    paths = [write_lo(tmp_path / f"code{index}.txt", 90 - error,
                      amplitude_i=0.4 if error < 2 else 0.8,
                      extra=junction(2e-6 if error < 2 else 1e-6))
             for index, error in enumerate(order)]
    rates = (8.0, 5.0) if order[0] < 2 else (5.0, 8.0)
    sense = [write_track(tmp_path / f"sense{index}.txt", lambda ns, rate=rate: 300 + rate * ns)
             for index, rate in enumerate(rates)]
    figures = lo_measure.quad_summary(paths, sense, 30.0)
    assert figures["error_deg"] == pytest.approx(3.0, abs=0.05)
    assert figures["wrong_sense"] == 0
    assert figures["departure_deg_ns"] == pytest.approx(5.0, rel=0.06)
    assert figures["swing_mvpp"] == pytest.approx(400, rel=2e-3)
    assert figures["junction_pct"] == pytest.approx(100 * 2e-6 / 1.5e-3, rel=1e-2)


def test_quad_counts_wrong_sense(tmp_path):
    paths = [write_lo(tmp_path / "a.txt", 90, extra=junction(1e-6)),
             write_lo(tmp_path / "b.txt", -90, extra=junction(1e-6)),
             write_lo(tmp_path / "c.txt", 90, extra=junction(1e-6))]
    sense = [write_track(tmp_path / "sa.txt", lambda ns: 300 + 6 * ns),
             write_track(tmp_path / "sb.txt", lambda ns: 300 + 6 * ns),
             write_track(tmp_path / "sc.txt", lambda ns: 300 - 3 * ns)]
    assert lo_measure.quad_summary(paths, sense, 30.0)["wrong_sense"] == 2


def test_quad_refuses_unpaired_sense_runs(tmp_path):
    paths = [write_lo(tmp_path / "a.txt", 90, extra=junction(1e-6))]
    with pytest.raises(lo_measure.MeasureError):
        lo_measure.quad_summary(paths, [], 30.0)


# COUPLING

def write_coupling(path, conductance, transadmittance, drive, frequency=FREQUENCY, cycles=30):
    """A tank held at 0.3 V and its other core's drive a quarter period behind."""
    time = np.arange(0, cycles / frequency, 1 / frequency / 200)
    omega = 2 * math.pi * frequency
    tank = 0.6 * np.exp(1j * omega * time)
    other = drive * 0.6 * np.exp(1j * (omega * time - math.pi / 2))
    current = (conductance * tank + transadmittance * other).real
    columns = {
        "i(vp)": current, "i(vn)": -current,
        "v(p)": 1.2 + tank.real / 2, "v(n)": 1.2 - tank.real / 2,
        "v(dp)": 1.2 + other.real / 2, "v(dn)": 1.2 - other.real / 2,
    }
    return write_columns(path, time, columns)


@pytest.mark.parametrize("lag", [-50.0, 20.0])
def test_coupling_reads_m_and_phase(tmp_path, lag):
    transadmittance = -0.6e-3 * np.exp(1j * math.radians(lag))
    drive = write_coupling(tmp_path / "d.txt", 4e-3, transadmittance, 1.0)
    reference = write_coupling(tmp_path / "r.txt", 4e-3, transadmittance, 0.0)
    figures = lo_measure.coupling_summary(str(drive), str(reference), FREQUENCY)
    assert figures["m"] == pytest.approx(0.15, rel=1e-2)
    assert figures["phase_deg"] == pytest.approx(lag, abs=0.5)
    assert figures["pair_ms"] == pytest.approx(4.0, rel=1e-2)


def test_coupling_without_drive_fails(tmp_path):
    reference = write_coupling(tmp_path / "r.txt", 4e-3, 0.0, 0.0)
    with pytest.raises(lo_measure.MeasureError):
        lo_measure.coupling_summary(str(reference), str(reference), FREQUENCY)


# TUNING

@pytest.mark.parametrize("lags", [(91.0, 94.0), (94.0, 91.0)])
def test_sensitivity_takes_the_largest_shift_in_both_orders(tmp_path, lags):
    base = [write_lo(tmp_path / f"b{index}.txt", 90.0) for index in range(2)]
    added = [write_lo(tmp_path / f"a{index}.txt", lag)
             for index, lag in enumerate(lags)]
    figures = lo_measure.sensitivity_summary(base, added, 2.0)
    assert figures["deg_per_ff"] == pytest.approx(2.0, abs=0.05)


def test_sensitivity_keeps_the_sign(tmp_path):
    base = [write_lo(tmp_path / "b.txt", 90.0)]
    added = [write_lo(tmp_path / "a.txt", 88.0)]
    assert lo_measure.sensitivity_summary(base, added, 2.0)["deg_per_ff"] == pytest.approx(-1.0, abs=0.05)


def test_sensitivity_refuses_unpaired_runs(tmp_path):
    base = [write_lo(tmp_path / "b.txt", 90.0)]
    with pytest.raises(lo_measure.MeasureError):
        lo_measure.sensitivity_summary(base, [], 2.0)


def test_overlap_and_gap():
    touching = [(2.50, 2.60), (2.42, 2.51), (2.30, 2.43)]
    assert lo_measure.band_overlap(touching) == pytest.approx(10.0)
    gapped = [(2.50, 2.60), (2.40, 2.48), (2.30, 2.43)]
    assert lo_measure.band_overlap(gapped) == pytest.approx(-20.0)
    reversed_gap = [(2.50, 2.60), (2.45, 2.52), (2.30, 2.40)]
    assert lo_measure.band_overlap(reversed_gap) == pytest.approx(-50.0)


def test_tune_takes_extremes_in_both_orders(tmp_path):
    paths, sense = [], []
    for code, (first, second) in enumerate([(2.70e9, 2.62e9), (2.55e9, 2.63e9)]):
        for end, frequency in enumerate((first, second)):
            paths.append(write_lo(tmp_path / f"c{code}_{end}.txt", 90, frequency=frequency))
            sense.append(write_track(tmp_path / f"s{code}_{end}.txt", lambda ns: 300 + 6 * ns,
                                     frequency=frequency))
    figures = lo_measure.tune_summary(paths, sense)
    assert figures["fmax_ghz"] == pytest.approx(2.70, rel=1e-3)
    assert figures["fmin_ghz"] == pytest.approx(2.55, rel=1e-3)
    assert figures["overlap_mhz"] == pytest.approx(10.0, abs=3.0)
    assert figures["wrong_sense"] == 0


def test_tune_counts_a_held_point(tmp_path):
    paths = [write_lo(tmp_path / f"c{point}.txt", 90) for point in range(4)]
    sense = [write_track(tmp_path / f"s{point}.txt", lambda ns: 300 + 6 * ns) for point in range(3)]
    sense.append(write_track(tmp_path / "s3.txt", lambda ns: 280 + 0.2 * ns))
    assert lo_measure.tune_summary(paths, sense)["wrong_sense"] == 1


# WAKE-UP

def write_wake(path, pieces, lag_deg=90.0, period=300e-9, nets=None):
    """One run of several wake-ups, each (ready_at, timeout_at) after its ENABLE rise."""
    cycles = int(len(pieces) * period * FREQUENCY)

    def logic(time):
        enable, ready, timeout = (np.zeros_like(time) for _ in range(3))
        for number, (ready_at, timeout_at) in enumerate(pieces):
            start = number * period + 1e-9
            inside = (time >= start) & (time < (number + 1) * period - 10e-9)
            enable[inside] = 1.8
            if ready_at is not None:
                ready[inside & (time >= start + ready_at)] = 1.8
            if timeout_at is not None:
                timeout[inside & (time >= start + timeout_at)] = 1.8
        columns = {"v(enable)": enable, "v(ready)": ready, "v(timeout)": timeout}
        columns.update(nets(time) if nets else {})
        return columns
    return write_lo(path, lag_deg, cycles=cycles, extra=logic, step=1 / FREQUENCY / 40)


def test_wake_reads_ready_time_and_peak(tmp_path):
    run = write_wake(tmp_path / "run.txt", [(10e-9, None), (30e-9, None), (None, 60e-9)])
    figures = lo_measure.wake_summary([run], ["ready", "ready", "timeout"], 1.8, None)
    assert figures["function"] == 1
    assert figures["ready_ns"] == pytest.approx(30.0, abs=0.1)
    assert figures["error_at_ready_deg"] < 0.5


def test_wake_junction_peak_and_crosscheck(tmp_path):
    run = write_wake(tmp_path / "run.txt", [(40e-9, None)], nets=junction(3e-6))
    figures = lo_measure.wake_summary([run], ["ready"], 1.8, 30.0)
    assert figures["junction_peak_pct"] == pytest.approx(100 * 3e-6 / 1.5e-3, rel=1e-2)
    # the bench's bias nets deliver nothing, so the difference is the conduction itself
    assert figures["junction_check_pct"] == pytest.approx(100 * 3e-6 / 1.5e-3, rel=2e-2)


def test_wake_crosscheck_meets_a_matching_bias_current(tmp_path):
    base = junction(3e-6)

    def delivered(time):
        nets = base(time)
        nets[lo_measure.VBN_SOURCE[0]] = nets[lo_measure.VBN_SOURCE[0]] + 3e-6
        return nets
    run = write_wake(tmp_path / "run.txt", [(40e-9, None)], nets=delivered)
    assert lo_measure.wake_summary([run], ["ready"], 1.8, 30.0)["junction_check_pct"] < 0.01


def test_wake_junctions_need_their_nets(tmp_path):
    run = write_wake(tmp_path / "run.txt", [(40e-9, None)])
    with pytest.raises(lo_measure.MeasureError):
        lo_measure.wake_summary([run], ["ready"], 1.8, 30.0)


def test_wake_counts_pieces_over_files(tmp_path):
    first = write_wake(tmp_path / "first.txt", [(10e-9, None)])
    second = write_wake(tmp_path / "second.txt", [(None, 60e-9)])
    assert lo_measure.wake_summary([first, second], ["ready", "timeout"], 1.8, None)["function"] == 1
    assert lo_measure.wake_summary([second, first], ["ready", "timeout"], 1.8, None)["function"] == 0


@pytest.mark.parametrize("order", [[(10e-9, None), (40e-9, None)], [(40e-9, None), (10e-9, None)]])
def test_wake_takes_the_later_ready_in_both_orders(tmp_path, order):
    run = write_wake(tmp_path / "run.txt", order)
    assert lo_measure.wake_summary([run], ["ready", "ready"], 1.8, None)["ready_ns"] == pytest.approx(40.0, abs=0.1)


def test_wake_fails_on_ready_without_lo(tmp_path):
    run = write_wake(tmp_path / "run.txt", [(10e-9, None), (15e-9, None)])
    assert lo_measure.wake_summary([run], ["ready", "timeout"], 1.8, None)["function"] == 0


def test_wake_fails_on_timeout_or_wrong_sense(tmp_path):
    late = write_wake(tmp_path / "late.txt", [(10e-9, 50e-9)])
    assert lo_measure.wake_summary([late], ["ready"], 1.8, None)["function"] == 0
    backwards = write_wake(tmp_path / "back.txt", [(10e-9, None)], lag_deg=-90)
    assert lo_measure.wake_summary([backwards], ["ready"], 1.8, None)["function"] == 0


def test_wake_fails_on_missing_timeout(tmp_path):
    run = write_wake(tmp_path / "run.txt", [(10e-9, None), (None, None)])
    assert lo_measure.wake_summary([run], ["ready", "timeout"], 1.8, None)["function"] == 0


def test_wake_refuses_a_count_mismatch(tmp_path):
    run = write_wake(tmp_path / "run.txt", [(10e-9, None)])
    with pytest.raises(lo_measure.MeasureError):
        lo_measure.wake_summary([run], ["ready", "timeout"], 1.8, None)


# BROKEN INPUT

@pytest.mark.parametrize("name", ["garbled_number.txt", "short_row.txt", "missing_column.txt",
                                  "absent.txt"])
def test_broken_files_fail(name):
    with pytest.raises(lo_measure.MeasureError):
        lo_measure.lo_figures(CASES / name)


def test_command_line_fails_on_broken_file(capsys):
    assert lo_measure.main(["lo_measure", "quad", "--temp", "27", str(CASES / "short_row.txt"),
                            "--sense", str(CASES / "short_row.txt")]) == 1
