import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402
import model_fit as fit  # noqa: E402

CASES = ROOT / "tests" / "cases"
TYPICAL = CASES / "model_typical.params"


def params_with(tmp_path, changes, drop=()):
    """The typical parameter set with some values replaced or lines dropped."""
    lines = []
    for line in TYPICAL.read_text().splitlines():
        name = line.split()[0] if line.strip() and not line.startswith("#") else None
        if name in drop:
            continue
        if name in changes:
            line = f"{name} {changes[name]}"
        lines.append(line)
    path = tmp_path / "case.params"
    path.write_text("\n".join(lines) + "\n")
    return path


def sweep(tmp_path, params):
    """Frequency of the SystemVerilog model for each (code, vtune), or None if it stops."""
    binary = tmp_path / "sweep.vvp"
    subprocess.run(["iverilog", "-g2012", f'-DINTAQ_PARAMS="{params}"', "-o", str(binary),
                    str(ROOT / "model/intaq_model.sv"), str(ROOT / "model/intaq_model_sweep.sv")],
                   check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(binary)], cwd=tmp_path, capture_output=True, text=True)
    if result.returncode != 0:
        return None
    table = {}
    for line in (tmp_path / "model_tune.csv").read_text().splitlines()[1:]:
        code, vtune, frequency = line.split(",")
        table[(int(code), round(float(vtune), 3))] = float(frequency) * 1e9
    return table


# SYSTEMVERILOG MODEL

def test_uncoupled_lossless_tank_is_the_lc_resonance(tmp_path):
    changes = {f"coupling_m.{code}": 0 for code in range(8)}
    changes["inductor_ohm"] = 0
    table = sweep(tmp_path, params_with(tmp_path, changes))
    capacitance = 1.30e-12 + 0.05e-12 * 4
    expected = 1 / (2 * math.pi * math.sqrt(3e-9 * capacitance))
    assert table[(4, 0.85)] == pytest.approx(expected, rel=1e-8)


def test_tuning_is_interpolated_between_points(tmp_path):
    changes = {f"coupling_m.{code}": 0 for code in range(8)}
    changes["inductor_ohm"] = 0
    table = sweep(tmp_path, params_with(tmp_path, changes))
    # Code 2 holds 1.43, 1.40 and 1.38 pF at 0.2, 0.85 and 1.5 V.
    halfway = 1.40e-12 + 0.5 * (1.38e-12 - 1.40e-12)
    assert table[(2, 1.2)] == pytest.approx(1 / (2 * math.pi * math.sqrt(3e-9 * halfway)), rel=2e-3)
    assert table[(2, 0.2)] < table[(2, 0.85)] < table[(2, 1.5)]
    assert table[(7, 0.85)] < table[(0, 0.85)]


@pytest.mark.parametrize("phi_deg, factor", [(0, 1.0), (60, 0.5), (180, -1.0)])
def test_known_coupling_gives_the_known_shift(tmp_path, phi_deg, factor):
    changes = {f"coupling_m.{code}": 0.2 for code in range(8)}
    changes.update({f"coupling_deg.{code}": phi_deg for code in range(8)})
    changes.update({f"tank_q.{code}": 10 for code in range(8)})
    changes["inductor_ohm"] = 0
    table = sweep(tmp_path, params_with(tmp_path, changes))
    base = 1 / (2 * math.pi * math.sqrt(3e-9 * 1.5e-12))
    k = 0.02 * factor
    assert table[(4, 0.85)] == pytest.approx(base * (k + math.sqrt(k * k + 4)) / 2, rel=1e-7)


def test_series_loss_lowers_the_resonance(tmp_path):
    changes = {f"coupling_m.{code}": 0 for code in range(8)}
    table = sweep(tmp_path, params_with(tmp_path, changes))
    capacitance = 1.5e-12
    expected = math.sqrt(1 - 4.6 ** 2 * capacitance / 3e-9) / (2 * math.pi * math.sqrt(3e-9 * capacitance))
    assert table[(4, 0.85)] == pytest.approx(expected, rel=1e-8)


@pytest.mark.parametrize("case", ["missing", "garbled", "repeated", "absent file"])
def test_bad_parameter_file_stops_the_model(tmp_path, case):
    if case == "missing":
        path = params_with(tmp_path, {}, drop={"capacitance_f.3.2"})
    elif case == "garbled":
        path = params_with(tmp_path, {"tank_q.2": "ten"})
    elif case == "repeated":
        path = params_with(tmp_path, {})
        path.write_text(path.read_text() + "swing_v.5 0.7\n")
    else:
        path = tmp_path / "nothing.params"
    assert sweep(tmp_path, path) is None


# FIT

def test_fundamental_reads_amplitude_and_phase():
    time = np.linspace(0, 10e-9, 20001)
    values = 0.3 * np.cos(2 * math.pi * 2.4e9 * time - 0.7) + 0.1
    result = fit.fundamental(time, values, 2.4e9, 2e-9, 9e-9)
    assert abs(result) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(result) == pytest.approx(-0.7, abs=1e-3)


def write_drive(path, time, current, voltage, vcm, idd):
    names = ["time", "i(bip)", "v(ip)", "v(in)", "v(cmi)", "i(vdd)"]
    rows = np.column_stack([time, current, vcm + voltage / 2, vcm - voltage / 2,
                            np.full_like(time, vcm), idd])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_segment_admittance_of_a_known_load(tmp_path):
    frequency, amplitude = 2.4e9, 0.6
    segments = [{"role": "lag", "duration": 10e-9, "frequency": frequency, "amplitude": amplitude,
                 "q_deg": -90, "vtune": 0.85}]
    time = np.linspace(0, 10e-9, 40001)
    omega = 2 * math.pi * frequency
    voltage = amplitude * np.sin(omega * time)
    # A 1.5 pF load with -2 mS: the drive pushes G V + C dV/dt into IP,
    # which is minus the current through bip.
    load = -2e-3 * voltage + 1.5e-12 * amplitude * omega * np.cos(omega * time)
    path = tmp_path / "drive.txt"
    write_drive(path, time, -load, voltage, 1.2, np.full_like(time, -3.5e-3))
    result = fit.read_segments(path, segments, [(6e-9, 10e-9)])[0]
    assert result["admittance"].real == pytest.approx(-2e-3, rel=1e-3)
    assert result["admittance"].imag / omega == pytest.approx(1.5e-12, rel=1e-3)
    assert result["vcm"] == pytest.approx(1.2)
    assert result["idd"] == pytest.approx(3.5e-3)


def test_segment_reading_fails_on_a_missing_column(tmp_path):
    path = tmp_path / "drive.txt"
    path.write_text("time v(ip)\n0 1\n1e-9 1\n2e-9 1\n")
    segment = {"role": "lag", "duration": 2e-9, "frequency": 2.4e9, "amplitude": 0.6, "q_deg": -90, "vtune": 0.85}
    with pytest.raises(fit.FitError):
        fit.read_segments(path, [segment], [(0, 2e-9)])


def test_coupling_separates_own_and_mutual_admittance():
    own, mutual = -2e-3 + 1j * 2.2e-2, 3e-4 + 4e-4j
    lag, lead = own - 1j * mutual, own + 1j * mutual
    assert fit.coupling(lag, lead)[0] == pytest.approx(own)
    assert fit.coupling(lag, lead)[1] == pytest.approx(mutual)
    assert fit.coupling(lead, lag)[1] == pytest.approx(-mutual)


def test_balance_finds_the_lossy_tank_resonance_and_swing():
    inductance, resistance, capacitance = 3e-9, 4.6, 1.5e-12
    expected = math.sqrt(1 / (inductance * capacitance) - (resistance / inductance) ** 2) / (2 * math.pi)
    loss = fit.loss_conductance(expected, inductance, resistance)
    slope = 4e-3                                     # S per volt of swing
    base = {"amplitude": 0.6, "frequency": 2.3e9}
    start = -loss - slope * (0.62 - 0.6)             # balances at 0.62 V
    solution = np.array([start + 2j * math.pi * 2.3e9 * capacitance, slope, 2j * math.pi * capacitance])
    swing, frequency, _ = fit.balance(base, solution, ["amplitude", "frequency"], inductance, resistance)
    assert frequency == pytest.approx(expected, rel=1e-6)
    assert fit.resonance(inductance, resistance, capacitance) == pytest.approx(expected, rel=1e-12)
    assert swing == pytest.approx(0.62 + (fit.loss_conductance(frequency, inductance, resistance) - loss) / slope, rel=1e-6)


def test_balance_refuses_a_conductance_falling_with_swing():
    solution = np.array([-2e-3 + 2e-2j, -1e-3, 2j * math.pi * 1.5e-12])
    with pytest.raises(fit.FitError):
        fit.balance({"amplitude": 0.6, "frequency": 2.3e9}, solution, ["amplitude", "frequency"], 3e-9, 4.6)


def test_inductor_is_read_from_the_top_level():
    inductance, resistance = fit.inductor_from_netlist((ROOT / "spice/intaq.spice").read_text())
    assert inductance == pytest.approx(3e-9)
    assert resistance == pytest.approx(4.6)


def test_inductor_missing_from_the_top_level_fails():
    text = ".subckt intaq_core A B\nrli1 a b 2.3\nli b c 3n\n.ends\n"
    with pytest.raises(fit.FitError):
        fit.inductor_from_netlist(text)


def test_power_figures_of_a_known_rise(tmp_path):
    time = np.linspace(0, 120e-9, 12001)
    rise = np.where(time > 20e-9, 1 - np.exp(-(time - 20e-9) / 15e-9), 0.0)
    supply = 10e-9 + 3.4e-3 * rise
    path = tmp_path / "power.txt"
    with open(path, "w") as handle:
        handle.write("time i(vdd)\n")
        for t, value in zip(time, supply):
            handle.write(f"{t:.12e} {-value:.12e}\n")
    figures = fit.power_figures(path, 20e-9, 100e-9)
    assert figures["idd_pd"] == pytest.approx(10e-9, rel=1e-6)
    assert figures["tau"] == pytest.approx(15e-9, rel=0.02)


def test_parameter_file_round_trip_and_garbled_line(tmp_path):
    path = tmp_path / "p.params"
    fit.write_params(path, {"swing_v.4": 0.61, "loop_gain": 2.5}, ["a test"])
    assert fit.read_params(path) == {"swing_v.4": pytest.approx(0.61), "loop_gain": pytest.approx(2.5)}
    path.write_text("loop_gain two\n")
    with pytest.raises(fit.FitError):
        fit.read_params(path)
    with pytest.raises(fit.FitError):
        fit.read_params(tmp_path / "absent.params")


# TRANSISTOR COMPARISON

def test_core_frequency_of_a_known_sine(tmp_path):
    time = np.arange(0, 200e-9, 10e-12)
    frequency = 2.36e9 * (1 + 0.001 * (time > 160e-9))
    phase = 2 * math.pi * np.cumsum(frequency) * 10e-12
    path = tmp_path / "core.txt"
    with open(path, "w") as handle:
        handle.write("time v(ip) v(in) v(qp) v(qn)\n")
        for t, p in zip(time, phase):
            handle.write(f"{t:.12e} {1.2 + 0.3 * math.sin(p):.9e} {1.2 - 0.3 * math.sin(p):.9e} 1.2 1.2\n")
    last, earlier = model_bench.core_frequency(path, 200e-9)
    assert last == pytest.approx(2.36e9 * 1.001, rel=2e-5)
    assert earlier == pytest.approx(2.36e9, rel=2e-5)


def test_core_frequency_fails_when_the_core_is_dead(tmp_path):
    path = tmp_path / "core.txt"
    with open(path, "w") as handle:
        handle.write("time v(ip) v(in) v(qp) v(qn)\n")
        for t in np.arange(0, 200e-9, 1e-10):
            handle.write(f"{t:.12e} 1.8 1.8 1.8 1.8\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.core_frequency(path, 200e-9)
