import math
import pathlib
import shutil
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_plots  # noqa: E402
from lo_measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
CARRIER = 2.4e9
STEP = 20e-12                        # about the testbenches' time step while running


# SYNTHETIC RUNS

def write_wrdata(path, time, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    data = np.column_stack([time] + list(columns.values()))
    np.savetxt(path, data, fmt="%.9e", header=" ".join(["time"] + list(columns)), comments="")
    return path


def stepped_sine(amplitudes, edges, stop, step=STEP):
    """Sine at the carrier whose amplitude is amplitudes[k] from edges[k] on."""
    time = np.arange(0.0, stop, step)
    amplitude = np.full_like(time, amplitudes[0])
    for level, edge in zip(amplitudes[1:], edges):
        amplitude[time >= edge] = level
    return time, amplitude * np.sin(2 * math.pi * CARRIER * time)


def write_lo(path, frequency=CARRIER, lag_deg=90.0, cycles=24, points=60):
    """Four outputs about 0.9 V with Q lagging I, 1 V differential peak to peak."""
    time = np.arange(cycles * points) / (frequency * points)
    phase = 2 * math.pi * frequency * time
    lag = math.radians(lag_deg)
    return write_wrdata(path, time, {
        "v(ip)": 0.9 + 0.25 * np.sin(phase), "v(in)": 0.9 - 0.25 * np.sin(phase),
        "v(qp)": 0.9 + 0.25 * np.sin(phase - lag), "v(qn)": 0.9 - 0.25 * np.sin(phase - lag),
    })


def write_wake(path, amplitude=0.5, enable=(40e-9, 450e-9), ready=290e-9, stop=600e-9, step=25e-12):
    """One wake-up at 1.8 V: BIAS_EN follows ENABLE, the outputs run while enabled."""
    time = np.arange(0.0, stop, step)
    enabled = (time >= enable[0]) & (time < enable[1])
    output = np.where(enabled, amplitude, 0.0) * np.sin(2 * math.pi * CARRIER * time)
    return write_wrdata(path, time, {
        "v(ip)": 0.9 + output / 2, "v(in)": 0.9 - output / 2, "v(vdd)": np.full_like(time, 1.8),
        "v(enable)": 1.8 * enabled, "v(bias_en)": 1.8 * enabled,
        "v(ready)": 1.8 * (enabled & (time >= ready)),
    })


def tune_frequency(code, suffix):
    return 2.6e9 - 0.06e9 * code + 0.1e9 * suffix


def write_run(run, corner, pn_1mhz=-116.25):
    """Every file that the plots read for one corner."""
    model = run / "spec" / "model" / corner
    model.mkdir(parents=True)
    shutil.copy(CASES / "model_tune.csv", model / "model_tune.csv")
    for code in datasheet_plots.CODES:
        for suffix, _ in datasheet_plots.TUNE_ENDS:
            write_lo(run / "spec" / "tune" / corner / f"tune_c{code}_v{suffix}.txt", tune_frequency(code, suffix))
        write_lo(run / "spec" / "quad" / corner / f"quad_c{code}.txt", lag_deg=90.0 + 0.25 * code)
    write_wake(run / "spec" / "wake" / corner / "wake.txt", enable=(20e-9, 120e-9), ready=70e-9, stop=150e-9)
    noise = run / "spec" / "noise" / corner / "run.log"
    noise.parent.mkdir(parents=True)
    noise.write_text(f"pn_1mhz_dbc = {pn_1mhz}\n")


# ENVELOPE

def test_envelope_reads_each_amplitude_of_a_step():
    time, values = stepped_sine((0.1, 0.6), (10e-9,), 20e-9)
    envelope = datasheet_plots.envelope(time, values)
    low = envelope[(time > 1e-9) & (time < 9.5e-9)]
    high = envelope[(time > 10.5e-9) & (time < 19.5e-9)]
    assert low.min() == pytest.approx(0.1, rel=0.02) and low.max() == pytest.approx(0.1, rel=0.02)
    assert high.min() == pytest.approx(0.6, rel=0.02) and high.max() == pytest.approx(0.6, rel=0.02)


@pytest.mark.parametrize("edge", [6e-9, 13e-9])
def test_envelope_step_moves_with_the_step(edge):
    time, values = stepped_sine((0.1, 0.6), (edge,), 20e-9)
    envelope = datasheet_plots.envelope(time, values)
    rise = time[np.argmax(envelope > 0.35)]
    assert rise == pytest.approx(edge, abs=0.3e-9)
    assert envelope[np.searchsorted(time, edge - 1e-9)] == pytest.approx(0.1, rel=0.02)
    assert envelope[np.searchsorted(time, edge + 1e-9)] == pytest.approx(0.6, rel=0.02)


def test_envelope_of_a_falling_step_is_not_reversed():
    time, values = stepped_sine((0.6, 0.1), (10e-9,), 20e-9)
    envelope = datasheet_plots.envelope(time, values)
    assert envelope[np.searchsorted(time, 9e-9)] == pytest.approx(0.6, rel=0.02)
    assert envelope[np.searchsorted(time, 11e-9)] == pytest.approx(0.1, rel=0.02)


def test_envelope_needs_increasing_time():
    with pytest.raises(datasheet_plots.DatasheetError):
        datasheet_plots.envelope([0.0, 2e-12, 1e-12], [0.1, 0.2, 0.3])


# WAKE-UP

def test_wake_reads_ready_time_and_ends_after_enable_falls(tmp_path):
    wake = datasheet_plots.load_wake(write_wake(tmp_path / "wake.txt"), logic=True)
    assert wake["ready_ns"] == pytest.approx(250.0, abs=0.1)
    assert wake["time"][-1] == pytest.approx(450e-9 + datasheet_plots.WAKE_MARGIN, abs=0.1e-9)
    running = (wake["time"] > 100e-9) & (wake["time"] < 400e-9)
    assert wake["envelope"][running].min() == pytest.approx(0.5, rel=0.02)
    assert wake["envelope"][wake["time"] < 39e-9].max() == 0.0
    assert wake["bias_en"][running].min() == 1.0 and wake["ready"][wake["time"] < 280e-9].max() == 0.0


def test_wake_without_bias_en_fails():
    with pytest.raises(MeasureError, match="v\\(bias_en\\)"):
        datasheet_plots.load_wake(CASES / "wake_no_bias_en.txt", logic=True)


# PHASE NOISE

def test_leeson_line_falls_20_db_a_decade():
    line = datasheet_plots.leeson_line(-117.3, [1e5, 1e6, 1e7])
    assert line == pytest.approx([-97.3, -117.3, -137.3], abs=1e-9)


def test_pn_figure_is_read_from_run_log():
    assert datasheet_plots.read_pn_1mhz(CASES / "noise_run.log") == -116.25


def test_run_log_without_pn_fails():
    with pytest.raises(datasheet_plots.DatasheetError, match="pn_1mhz_dbc"):
        datasheet_plots.read_pn_1mhz(CASES / "noise_run_no_pn.log")


def test_garbled_pn_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("pn_1mhz_dbc = -11O.5\n")
    with pytest.raises(datasheet_plots.DatasheetError, match="not a number"):
        datasheet_plots.read_pn_1mhz(log)


# TUNING

def test_model_curves_come_in_code_order_when_rows_do_not():
    curves = datasheet_plots.read_model_tune(CASES / "model_tune.csv")
    assert list(curves) == list(range(8))
    vtune, frequency = curves[4]
    assert list(vtune) == [0.2, 0.85, 1.5]
    assert list(frequency) == pytest.approx([2.28, 2.35, 2.39])
    assert curves[0][1][0] > curves[7][1][0]


@pytest.mark.parametrize("case, message", [
    ("model_tune_garbled.csv", "not a number"),
    ("model_tune_no_frequency.csv", "no column frequency_ghz"),
    ("model_tune_absent.csv", "No such file"),
])
def test_bad_model_file_fails(case, message):
    with pytest.raises(datasheet_plots.DatasheetError, match=message):
        datasheet_plots.read_model_tune(CASES / case)


def test_tune_ends_by_code_and_vtune(tmp_path):
    for code in datasheet_plots.CODES:
        for suffix, _ in datasheet_plots.TUNE_ENDS:
            write_lo(tmp_path / f"tune_c{code}_v{suffix}.txt", tune_frequency(code, suffix))
    ends = datasheet_plots.tune_ends(tmp_path)
    assert list(ends) == list(range(8))
    for code, points in ends.items():
        assert [vtune for vtune, _ in points] == [0.2, 1.5]
        assert [frequency for _, frequency in points] == pytest.approx(
            [tune_frequency(code, 0) / 1e9, tune_frequency(code, 1) / 1e9], rel=1e-3)


# QUADRATURE

def test_quadrature_errors_by_code(tmp_path):
    for code in datasheet_plots.CODES:
        write_lo(tmp_path / f"quad_c{code}.txt", lag_deg=90.0 + 0.25 * (7 - code))
    errors = datasheet_plots.quadrature_errors(tmp_path)
    assert errors == pytest.approx([0.25 * (7 - code) for code in range(8)], abs=0.05)


# RUN FOLDERS AND LIMITS

def test_first_run_folder_wins(tmp_path):
    for run, value in (("first", -118.0), ("second", -112.0)):
        log = tmp_path / run / "spec" / "noise" / "tt" / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"pn_1mhz_dbc = {value}\n")
    runs = [tmp_path / "first", tmp_path / "second"]
    assert datasheet_plots.load_phase_noise(runs, ["tt"]) == {"tt": -118.0}
    assert datasheet_plots.load_phase_noise(runs[::-1], ["tt"]) == {"tt": -112.0}


def test_missing_corner_names_its_folder(tmp_path):
    log = tmp_path / "spec" / "noise" / "tt" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("pn_1mhz_dbc = -118.0\n")
    with pytest.raises(datasheet_plots.DatasheetError, match="spec/noise/ss/"):
        datasheet_plots.load_phase_noise([tmp_path], ["tt", "ss"])


def test_missing_tune_file_names_the_file(tmp_path, capsys):
    write_run(tmp_path / "run", "tt")
    (tmp_path / "run" / "spec" / "tune" / "tt" / "tune_c3_v1.txt").unlink()
    status = datasheet_plots.main(["datasheet_plots", "--run", str(tmp_path / "run"), "-o", str(tmp_path / "doc"),
                                   "--corners", "tt"])
    assert status == 1
    assert "tune_c3_v1.txt" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


def test_specification_limits():
    limits = datasheet_plots.spec_limits()
    assert limits == {"band_low_ghz": 2.36, "band_high_ghz": 2.52, "quadrature_deg": 3.0, "pn_1mhz_dbc": -110.0}


def test_limits_without_the_quadrature_row_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "coverage_low"\nmax = 2.36\n')
    with pytest.raises(datasheet_plots.DatasheetError, match="coverage_high"):
        datasheet_plots.spec_limits(limits)


# DRAWING

def test_plots_are_drawn_small(tmp_path):
    write_run(tmp_path / "run", "tt")
    write_run(tmp_path / "run", "ss", pn_1mhz=-114.0)
    status = datasheet_plots.main(["datasheet_plots", "--run", str(tmp_path / "run"), "-o", str(tmp_path / "doc"),
                                   "--corners", "tt", "ss"])
    assert status == 0
    for name in ("tuning", "wakeup", "quadrature", "phase_noise"):
        picture = tmp_path / "doc" / f"datasheet_{name}.png"
        assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert picture.stat().st_size < datasheet_plots.MAX_PNG_BYTES
