import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import device_voltages  # noqa: E402
from lo_measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
DECK = CASES / "devices_deck.sp"
FREQUENCY = 1e9
PERIOD = 1 / FREQUENCY


# SYNTHETIC RUNS

def write_run(path, amplitude_a=0.4, amplitude_b=0.3, in_phase=False, drop=None):
    """Node voltages of the case deck: A and B swing about 0.9 V, B in antiphase unless in_phase."""
    time = np.arange(0, 2 * PERIOD, PERIOD / 400)
    wave = np.sin(2 * math.pi * FREQUENCY * time)
    level = np.ones_like(time)
    columns = {
        "v(vdd)": 1.8 * level,
        "v(code)": 0.0 * level,
        "v(a)": 0.9 + amplitude_a * wave,
        "v(b)": 0.9 + (amplitude_b if in_phase else -amplitude_b) * wave,
        "v(bp)": 1.6 * level,
        "v(bn)": 0.3 * level,
        "v(xcore.mid)": 1.1 * level,
        "v(xcore.xcell.inner)": 1.0 * level,
    }
    columns.pop(drop, None)
    names = ["time"] + list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for index, instant in enumerate(time):
            handle.write(" ".join(f"{value:.9e}" for value in [instant] + [columns[name][index]
                                                                         for name in names[1:]]) + "\n")
    return str(path)


def figures(cell, runs, path="xcore.xcell"):
    found = device_voltages.cell_devices([DECK, CASES / cell], [path])
    worst, ranges = device_voltages.device_figures(found, runs)
    return worst, ranges


def where(entry):
    device, pair, instant, path = entry.where
    return device["name"], pair, instant


# NETLIST

def test_devices_resolve_through_the_hierarchy():
    found = device_voltages.cell_devices([DECK, CASES / "devices_cell.spice"], ["xcore.xcell"])
    nodes = {device["name"]: device["nodes"] for device in found}
    assert set(nodes) == {"xcore.xcell.x0", "xcore.xcell.x1", "xcore.xcell.x2", "xcore.xcell.xhalf.xm1"}
    assert nodes["xcore.xcell.x0"] == {"drain": "a", "gate": "code", "source": "b", "body": "0"}
    assert nodes["xcore.xcell.x1"] == {"drain": "vdd", "gate": "xcore.mid", "source": "xcore.mid", "body": "bp"}
    assert nodes["xcore.xcell.xhalf.xm1"]["drain"] == "xcore.xcell.inner"
    kinds = {device["name"]: device["kind"] for device in found}
    assert kinds["xcore.xcell.x1"] == "p" and kinds["xcore.xcell.x2"] == "n"


def test_garbled_device_line_fails():
    with pytest.raises(MeasureError, match="three|terminals|defines"):
        device_voltages.cell_devices([DECK, CASES / "devices_cell_garbled.spice"], ["xcore.xcell"])


def test_missing_instance_fails():
    with pytest.raises(MeasureError, match="xother"):
        device_voltages.cell_devices([DECK, CASES / "devices_cell.spice"], ["xcore.xother"])


def test_cell_without_definition_fails():
    with pytest.raises(MeasureError, match="cell"):
        device_voltages.cell_devices([DECK], ["xcore.xcell"])


# FIGURES

def test_known_answer(tmp_path):
    worst, ranges = figures("devices_cell.spice", [write_run(tmp_path / "run.txt")])
    # X0 is an off switch: gate at 0 V, drain on A up to 1.3 V
    assert worst["device_v_max"].value == pytest.approx(1.3, abs=1e-6)
    assert where(worst["device_v_max"])[:2] == ("xcore.xcell.x0", "gate-drain")
    assert where(worst["device_v_max"])[2] == pytest.approx(PERIOD / 4, abs=PERIOD / 400)
    assert worst["nmos_forward_v"].value == pytest.approx(0.3, abs=1e-6)
    assert where(worst["nmos_forward_v"])[:2] == ("xcore.xcell.x2", "body-source")
    assert worst["pmos_forward_v"].value == pytest.approx(0.2, abs=1e-6)
    assert where(worst["pmos_forward_v"])[:2] == ("xcore.xcell.x1", "body-drain")
    assert worst["body_reverse_v"].value == pytest.approx(1.3, abs=1e-6)
    assert ranges["b"] == pytest.approx((0.6, 1.2), abs=1e-6)


def test_swapped_drain_and_body_moves_the_figures(tmp_path):
    run = write_run(tmp_path / "run.txt")
    worst, _ = figures("devices_cell_swapped.spice", [run])
    # drain and gate of X0 now both at 0 V, source on B up to 1.2 V, body on A
    assert worst["device_v_max"].value == pytest.approx(1.2, abs=1e-6)
    assert where(worst["device_v_max"])[:2] == ("xcore.xcell.x0", "gate-source")
    assert worst["nmos_forward_v"].value == pytest.approx(1.3, abs=1e-6)
    assert where(worst["nmos_forward_v"])[:2] == ("xcore.xcell.x0", "body-drain")


def test_worst_pair_in_both_orders(tmp_path):
    larger_a = write_run(tmp_path / "a.txt", amplitude_a=0.4, amplitude_b=0.3)
    larger_b = write_run(tmp_path / "b.txt", amplitude_a=0.3, amplitude_b=0.4)
    worst, _ = figures("devices_cell.spice", [larger_a])
    assert where(worst["device_v_max"])[:2] == ("xcore.xcell.x0", "gate-drain")
    worst, _ = figures("devices_cell.spice", [larger_b])
    assert worst["device_v_max"].value == pytest.approx(1.3, abs=1e-6)
    assert where(worst["device_v_max"])[:2] == ("xcore.xcell.x0", "gate-source")
    assert where(worst["device_v_max"])[2] == pytest.approx(3 * PERIOD / 4, abs=PERIOD / 400)


def test_worst_device_in_both_orders(tmp_path):
    run = write_run(tmp_path / "run.txt")
    for cell in ("devices_cell.spice", "devices_cell_reordered.spice"):
        worst, _ = figures(cell, [run])
        assert worst["device_v_max"].value == pytest.approx(1.3, abs=1e-6)
        assert where(worst["device_v_max"])[0] == "xcore.xcell.x0"
        assert where(worst["nmos_forward_v"])[0] == "xcore.xcell.x2"


def test_worst_run_in_both_orders(tmp_path):
    small = write_run(tmp_path / "small.txt", amplitude_a=0.4)
    large = write_run(tmp_path / "large.txt", amplitude_a=0.5)
    for runs in ([small, large], [large, small]):
        worst, _ = figures("devices_cell.spice", runs)
        assert worst["device_v_max"].value == pytest.approx(1.4, abs=1e-6)
        assert worst["device_v_max"].where[3] == large


def test_voltages_are_taken_at_one_instant(tmp_path):
    # Gate on B and drain on A: 1.2 V apart in antiphase, never apart in phase,
    # though each node alone spans 0.6 V either way.
    antiphase = write_run(tmp_path / "anti.txt", amplitude_a=0.6, amplitude_b=0.6)
    in_phase = write_run(tmp_path / "phase.txt", amplitude_a=0.6, amplitude_b=0.6, in_phase=True)
    worst, _ = figures("devices_pair.spice", [antiphase])
    assert worst["device_v_max"].value == pytest.approx(1.2, abs=1e-6)
    assert where(worst["device_v_max"])[1] == "gate-drain"
    worst, _ = figures("devices_pair.spice", [in_phase])
    # A and B now 0.3 to 1.5 V together, against the source at 1.1 V
    assert worst["device_v_max"].value == pytest.approx(0.8, abs=1e-6)
    assert where(worst["device_v_max"])[1] == "gate-source"


def test_missing_node_fails(tmp_path):
    run = write_run(tmp_path / "run.txt", drop="v(xcore.xcell.inner)")
    with pytest.raises(MeasureError, match="xcore.xcell.inner"):
        figures("devices_cell.spice", [run])


def test_garbled_run_fails(tmp_path):
    run = write_run(tmp_path / "run.txt")
    lines = pathlib.Path(run).read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 3)
    pathlib.Path(run).write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        figures("devices_cell.spice", [run])


def test_command_line(tmp_path, capsys):
    run = write_run(tmp_path / "run.txt")
    status = device_voltages.main(["device_voltages.py", run, "--netlist", str(DECK),
                                   str(CASES / "devices_cell.spice"), "--cell", "xcore.xcell"])
    output = capsys.readouterr().out
    assert status == 0
    assert "device_v_max = 1.3\n" in output
    assert "gate-drain of xcore.xcell.x0" in output
    status = device_voltages.main(["device_voltages.py", run, "--netlist", str(DECK),
                                   str(CASES / "devices_cell_garbled.spice"), "--cell", "xcore.xcell"])
    assert status == 1


def test_cells_beside_get_their_own_figures(tmp_path, capsys):
    run = write_run(tmp_path / "run.txt")
    status = device_voltages.main(["device_voltages.py", run, "--netlist", str(DECK),
                                   str(CASES / "devices_cell.spice"), "--cell", "xcore.xcell",
                                   "--beside", "half=xcore.xcell.xhalf"])
    output = capsys.readouterr().out
    assert status == 0
    assert "\ndevice_v_max = 1.3\n" in output
    # the diode-connected PMOS alone sits 0.8 V below the supply, and no NMOS is there
    assert "\nhalf_device_v_max = 0.8\n" in output
    assert "half_pmos_forward_v = 0\n" in output
    assert "half_nmos_forward_v" not in output
    assert device_voltages.main(["device_voltages.py", run, "--netlist", str(DECK),
                                 str(CASES / "devices_cell.spice"), "--cell", "xcore.xcell",
                                 "--beside", "xcore.xcell"]) == 1


# RAW FILES

def write_raw(path, wrdata, binary=True, cut=0):
    """The same run as an ngspice raw file, as the testbenches write it."""
    lines = pathlib.Path(wrdata).read_text().splitlines()
    names = lines[0].split()
    data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    header = ["Title: case", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(data)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    with open(path, "wb") as handle:
        if binary:
            handle.write(("\n".join(header) + "\nBinary:\n").encode())
            body = data.astype("<f8").tobytes()
            handle.write(body[:len(body) - cut])
        else:
            handle.write(("\n".join(header) + "\nValues:\n").encode())
            for index, row in enumerate(data):
                handle.write((f" {index}\t" + "\n\t".join(f"{value:.15e}" for value in row) + "\n\n").encode())
    return str(path)


@pytest.mark.parametrize("binary", [True, False])
def test_raw_file_gives_the_known_answer(tmp_path, binary):
    raw = write_raw(tmp_path / "run.raw", write_run(tmp_path / "run.txt"), binary=binary)
    worst, _ = figures("devices_cell.spice", [raw])
    assert worst["device_v_max"].value == pytest.approx(1.3, abs=1e-6)
    assert where(worst["device_v_max"])[:2] == ("xcore.xcell.x0", "gate-drain")
    assert worst["nmos_forward_v"].value == pytest.approx(0.3, abs=1e-6)


def test_cut_raw_file_fails(tmp_path):
    raw = write_raw(tmp_path / "run.raw", write_run(tmp_path / "run.txt"), cut=8)
    with pytest.raises(MeasureError, match="bytes"):
        figures("devices_cell.spice", [raw])


def test_raw_file_without_a_node_fails(tmp_path):
    raw = write_raw(tmp_path / "run.raw", write_run(tmp_path / "run.txt", drop="v(bn)"))
    with pytest.raises(MeasureError, match="node bn"):
        figures("devices_cell.spice", [raw])
