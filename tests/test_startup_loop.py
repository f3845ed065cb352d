import math
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import startup_loop as loop  # noqa: E402

CASES = ROOT / "tests" / "cases"


# NETLIST REWRITE

def test_flat_cell_opens_pair_gates_only():
    text, moved = loop.opened_cell((CASES / "loop_flat.spice").read_text())
    cell = loop.subcircuits(text)["qvco"][1]
    gates = {line.split()[0]: line.split()[2] for line in cell if line.startswith("X")}
    assert gates["X0"] == "IN_LOOP" and gates["X1"] == "IP_LOOP"
    assert gates["X2"] == "IN_LOOP" and gates["X3"] == "IP_LOOP"
    assert gates["X4"] == "QN_LOOP" and gates["X7"] == "QP_LOOP"
    # The varactor and the pull-up keep their gates on the tank and on EN.
    assert gates["X8"] == "IP" and gates["X9"] == "EN"
    assert moved[("i", "IN", "sky130_fd_pr__nfet_01v8")] == 5
    assert moved[("i", "IN", "sky130_fd_pr__pfet_01v8")] == 10
    assert sum(line.startswith("vloop_") for line in cell) == 4
    assert sum(line.startswith("iloop_") for line in cell) == 4
    assert "vloop_in IN_LOOP IN dc 0 ac {loop_v_in}" in cell
    # Other cells are left as they were.
    assert loop.subcircuits(text)["bias"][1] == ["X0 TAILI VSS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5"]


def test_schematic_cell_is_flattened_with_magic_names():
    text, moved = loop.opened_cell((CASES / "loop_hier.spice").read_text())
    cell = loop.subcircuits(text)["qvco"][1]
    assert any(line.startswith("xpairi_XMN1 IP IN_LOOP TAILI xpairi_mid ") for line in cell)
    assert any(line.startswith("xpairq_XMP2 QN QP_LOOP VDD VDD ") for line in cell)
    assert "xpairi_rbody xpairi_mid 0 1k" in cell
    assert moved[("q", "QP", "sky130_fd_pr__pfet_01v8")] == 360
    assert not any(" lc_pair" in line for line in cell)


def test_unbalanced_pair_fails():
    with pytest.raises(loop.LoopError, match="pfet_01v8 width is 9 um on one side and 10 um"):
        loop.opened_cell((CASES / "loop_unbalanced.spice").read_text())


def test_garbled_netlists_fail():
    with pytest.raises(loop.LoopError, match="no .ends"):
        loop.opened_cell((CASES / "loop_no_ends.spice").read_text())
    with pytest.raises(loop.LoopError, match="no subcircuit qvco"):
        loop.opened_cell((CASES / "loop_flat.spice").read_text().replace("qvco", "qvcx"))
    with pytest.raises(loop.LoopError, match="continuation"):
        loop.opened_cell("+ w=1\n.subckt qvco A\n.ends\n")
    without_q_pfets = "\n".join(line for line in (CASES / "loop_flat.spice").read_text().splitlines()
                                if not line.startswith(("X6", "X7")))
    with pytest.raises(loop.LoopError, match="pfet_01v8 of the q core"):
        loop.opened_cell(without_q_pfets)


# ADMITTANCES

def model_runs(frequency, conductance, capacitance, inductance, gate_capacitance, feedthrough, gm):
    """Voltage and current runs of a differential tank whose cross-coupled gm drives it, solved by hand.

    The tank side holds G, C and L, the gate side Cg, and Cgd joins them.
    Currents are drawn into the circuit, differential, as the testbench reads them.
    """
    s = 2j * np.pi * frequency
    yaa = conductance + s * capacitance + 1 / (s * inductance) + s * feedthrough
    ybb = s * gate_capacitance + s * feedthrough
    yab = -gm - s * feedthrough
    yba = -s * feedthrough
    # Voltage run: v_b = v_a + 1 and i_b = -i_a.
    va1 = -(yab + ybb) / (yaa + yab + yba + ybb)
    vb1 = va1 + 1
    ia1 = yaa * va1 + yab * vb1
    # Current run: v_a = v_b = v and 1 injected in all.
    v2 = 1 / (yaa + yab + yba + ybb)
    ia2 = (yaa + yab) * v2
    return (va1, vb1, ia1), (v2, v2, ia2)


def test_two_port_gives_gm_rp_over_2_with_gate_loading():
    frequency = np.linspace(1.5e9, 3.5e9, 2001)
    # Rp = 400 Ohm differential is 2/400 in these units, so gm Rp/2 = 10 mS x 200 = 2.
    voltage, current = model_runs(frequency, 2 / 400, 1e-12, 3e-9, 0.4e-12, 0.05e-12, 10e-3)
    total, gm, return_ratio = loop.two_port(voltage, current)
    assert np.allclose(gm, 10e-3)
    low_voltage, low_current = model_runs(np.array([1e5, 1.1e5, 1.2e5]), 2 / 400, 1e-12, 3e-9, 0.4e-12, 0.05e-12, 10e-3)
    transconductance = loop.device_gm(loop.two_port(low_voltage, low_current)[1])
    found = loop.loop_figures(frequency, total, transconductance, return_ratio)
    assert found["loop_gain"] == pytest.approx(2.0, rel=1e-4)
    assert found["rp"] == pytest.approx(400, rel=1e-4)
    # Cgd cancels in the closed loop, Cg does not.
    assert found["frequency"] == pytest.approx(1 / (2 * math.pi * math.sqrt(3e-9 * 1.4e-12)), rel=1e-4)
    # A reciprocal Cgd leaves Middlebrook's return ratio exact too.
    assert found["return_ratio"] == pytest.approx(2.0, rel=1e-4)


def test_middlebrook_without_feedthrough_is_gm_rp_over_2():
    frequency = np.linspace(1.5e9, 3.5e9, 2001)
    voltage, current = model_runs(frequency, 2 / 300, 1e-12, 3e-9, 0.4e-12, 0.0, 12e-3)
    total, gm, return_ratio = loop.two_port(voltage, current)
    found = loop.loop_figures(frequency, total, 12e-3, return_ratio)
    assert found["loop_gain"] == pytest.approx(1.8, rel=1e-4)
    assert found["return_ratio"] == pytest.approx(1.8, rel=1e-3)


def test_reversed_transconductance_fails():
    voltage, current = model_runs(np.array([1e5, 1.1e5, 1.2e5]), 2 / 400, 1e-12, 3e-9, 0.4e-12, 0.0, -10e-3)
    with pytest.raises(loop.LoopError, match="not positive"):
        loop.device_gm(loop.two_port(voltage, current)[1])


def test_moving_transconductance_fails():
    with pytest.raises(loop.LoopError, match="moves by"):
        loop.device_gm(np.array([10e-3, 10.1e-3, 10.2e-3]))


def test_no_resonance_fails():
    frequency = np.linspace(1.5e9, 3.5e9, 201)
    voltage, current = model_runs(frequency, 2 / 400, 1e-12, 30e-9, 0.4e-12, 0.0, 10e-3)
    total, gm, return_ratio = loop.two_port(voltage, current)
    with pytest.raises(loop.LoopError, match="never crosses zero"):
        loop.loop_figures(frequency, total, 10e-3, return_ratio)


def test_worst_core_in_both_orders():
    assert loop.worst_core({"i": {"loop_gain": 1.9}, "q": {"loop_gain": 2.1}}) == "i"
    assert loop.worst_core({"i": {"loop_gain": 2.1}, "q": {"loop_gain": 1.9}}) == "q"
    with pytest.raises(loop.LoopError):
        loop.worst_core({})


def test_missing_and_garbled_runs_fail(tmp_path):
    with pytest.raises(loop.LoopError, match="No such file"):
        loop.read_run(tmp_path / "absent.txt", "P", "N")
    with pytest.raises(loop.LoopError):
        loop.read_run(CASES / "loop_run_garbled.txt", "P", "N")


def test_operating_point_needs_every_figure(tmp_path):
    log = tmp_path / "op.log"
    log.write_text("op tail_margin_v = 0.2\nop body_bias_n_v = 0.29\nop body_bias_p_v = 0.3\n")
    with pytest.raises(loop.LoopError, match="imbalance_mv"):
        loop.read_op(log)
    log.write_text(log.read_text() + "op imbalance_mv = 0.01\n")
    assert loop.read_op(log)["body_bias_p_v"] == 0.3


# NGSPICE

@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_tank_with_known_transconductor_in_ngspice(tmp_path):
    """Differential RLC of Rp = 400 Ohm with a cross-coupled 10 mS transconductor, gate and Cgd loads."""
    cores = {"t": ("P", "N")}
    probes = "\n".join(loop.probes(cores))
    for injection in "vi":
        deck = f"""known tank, {injection} injection
{loop.injection_params(cores, "t", injection)}
{probes}
rp p n 400
cp p n 1p
lp p n 3n
cgp p_loop 0 0.4p
cgn n_loop 0 0.4p
cdp p n_loop 50f
cdn n p_loop 50f
gp p 0 n_loop 0 10m
gn n 0 p_loop 0 10m
rdcp p 0 1meg
rdcn n 0 1meg
.control
{loop.analyses("P", "N", f"known_{injection}")}
.endc
.end
"""
        (tmp_path / f"known_{injection}.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", f"known_{injection}.sp"], cwd=tmp_path,
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
    found = loop.core_figures(tmp_path, "known", "P", "N")
    # Each side's 10 mS stands for gm_n + gm_p. The 1 MOhm paths to ground,
    # which set the DC level, load the tank by 0.02%.
    assert found["gm"] == pytest.approx(10e-3, rel=1e-4)
    assert found["rp"] == pytest.approx(400, rel=1e-3)
    assert found["loop_gain"] == pytest.approx(2.0, rel=1e-3)
    capacitance = 1e-12 + 2 * 50e-15 + 0.4e-12 / 2
    assert found["frequency"] == pytest.approx(1 / (2 * math.pi * math.sqrt(3e-9 * capacitance)), rel=2e-3)


def test_kit_cells_are_read_from_the_levels_above(tmp_path):
    level = tmp_path / "level.spice"
    level.write_text("* sky130_fd_sc_hd__buf_1 is named in a comment only\n"
                     "xa A VSS VSS VDD VDD Y sky130_fd_sc_hd__inv_2\n"
                     "xb Y B VSS VSS VDD VDD\n+ Z sky130_fd_sc_hd__and2_1\n"
                     "xc Z VSS VSS VDD VDD W sky130_fd_sc_hd__inv_2\n")
    assert loop.used_kit_cells([level]) == ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__and2_1"]
    with pytest.raises(loop.LoopError, match="No such file"):
        loop.used_kit_cells([tmp_path / "absent.spice"])
