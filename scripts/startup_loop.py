#!/usr/bin/env python3
"""Start-up margins of the qvco core at code 7, read without device probes.

Run by signoff with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set. The
netlist's qvco (drawn or schematic) is copied with the gates of each
cross-coupled pair moved onto nets of their own, joined to the tank again by
probe sources inside the cell. A voltage and a current injection at those
probes give the pair's transconductance and the loaded tank of one core, with
the other core's tank held at AC ground, and so (gm_n + gm_p) Rp/2 at the
tank's resonance.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from lo_measure import MeasureError, column, read_wrdata  # noqa: E402

LEVELS_ABOVE = ("benches/surroundings.spice", "spice/intaq.spice")
MOS_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
CORES = {"i": ("IP", "IN"), "q": ("QP", "QN")}
GLOBAL_NETS = {"0", "gnd"}
BALANCE_MV = 1.0                 # the balanced operating point must hold the tank within this
SWEEP = (1.5e9, 3.5e9, 2001)     # AC sweep around the code 7 resonance
LOW = (1e5, 1.2e5)               # below the bodies' RC corner of a few MHz, so the transconductance is the devices' gm
LOW_SPREAD = 1e-3                # the pair's transconductance must be flat over LOW within this share


class LoopError(Exception):
    pass


# NETLIST

def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise LoopError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """{name: (ports, element lines)} of every .subckt in the text, names in lower case."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise LoopError(f"subcircuit {current[0]} has no .ends")
            if len(words) < 2:
                raise LoopError("a .subckt line without a name")
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1].lower(), ports, [])
        elif keyword == ".ends":
            if current is None:
                raise LoopError(".ends without .subckt")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise LoopError(f"subcircuit {current[0]} has no .ends")
    return found


def element_nodes(line):
    """(nodes, the rest) of one element line, for the elements that cells hold."""
    words = line.split()
    kind = words[0][0].lower()
    if kind in "rclvid":
        count = 2
    elif kind == "m":
        count = 4
    elif kind == "x":
        plain = [index for index, word in enumerate(words) if "=" not in word]
        if len(plain) < 3:
            raise LoopError(f"instance without nodes or model: {line}")
        count = plain[-1] - 1
    else:
        raise LoopError(f"element not handled in a cell: {line}")
    if len(words) < count + 1:
        raise LoopError(f"element with too few nodes: {line}")
    return words[1:count + 1], words[count + 1:]


def flatten(cells, name, prefix="", mapping=None):
    """Element lines of a cell with the cells defined beside it expanded, nets renamed as Magic does (x1_n)."""
    if name not in cells:
        raise LoopError(f"the netlist has no subcircuit {name}")
    ports, lines = cells[name]
    mapping = mapping or {port: port for port in ports}
    flat = []
    for line in lines:
        if line.startswith("."):
            raise LoopError(f"control line inside {name}: {line}")
        nodes, rest = element_nodes(line)
        renamed = [net_name(node, mapping, prefix) for node in nodes]
        instance = prefix + line.split()[0]
        model = rest[0].lower() if rest else ""
        if line[0].lower() == "x" and model in cells:
            inner_ports = cells[model][0]
            if len(inner_ports) != len(renamed):
                raise LoopError(f"{instance} gives {len(renamed)} nodes to {model}, which has {len(inner_ports)} ports")
            flat += flatten(cells, model, instance + "_", dict(zip(inner_ports, renamed)))
        else:
            flat.append(" ".join([instance] + renamed + rest))
    return flat


def net_name(node, mapping, prefix):
    if node in mapping:
        return mapping[node]
    if node.lower() in GLOBAL_NETS:
        return node
    return prefix + node


def open_loops(lines, cores=CORES):
    """Lines with each cross-coupled gate moved to its own net (IN_LOOP for the gates on IN), and the moves made.

    A pair device is a MOS whose drain or source is one tank net and whose
    gate is the other. Each core must have the same nfet and pfet width on
    both sides.
    """
    opened, moved = [], {}
    for line in lines:
        words = line.split()
        if words[0][0].lower() != "x" or len(words) < 6 or words[5].lower() not in MOS_MODELS:
            opened.append(line)
            continue
        drain, gate, source = words[1], words[2], words[3]
        for core, (plus, minus) in cores.items():
            for tank, other in ((plus, minus), (minus, plus)):
                if gate == other and tank in (drain, source):
                    width = device_width(words)
                    key = (core, gate, words[5].lower())
                    moved[key] = moved.get(key, 0.0) + width
                    words[2] = f"{gate}_LOOP"
        opened.append(" ".join(words))
    for core, (plus, minus) in cores.items():
        for model in MOS_MODELS:
            a, b = moved.get((core, plus, model), 0.0), moved.get((core, minus, model), 0.0)
            if a <= 0 or b <= 0:
                raise LoopError(f"no {model} of the {core} core has its gate on {plus if a <= 0 else minus} "
                                f"and a terminal on the other tank net")
            if not math.isclose(a, b, rel_tol=1e-6):
                raise LoopError(f"the {core} core's {model} width is {a:g} um on one side and {b:g} um on the other")
    return opened, moved


def device_width(words):
    for word in words:
        if word.lower().startswith("w="):
            try:
                return float(word[2:])
            except ValueError:
                raise LoopError(f"width is not a number: {' '.join(words)}")
    raise LoopError(f"device without a width: {' '.join(words)}")


def probes(cores=CORES):
    """A series voltage source and a shunt current source at each opened gate net."""
    lines = []
    for plus, minus in cores.values():
        for net in (plus, minus):
            lower = net.lower()
            lines.append(f"vloop_{lower} {net}_LOOP {net} dc 0 ac {{loop_v_{lower}}}")
            lines.append(f"iloop_{lower} 0 {net}_LOOP dc 0 ac {{loop_i_{lower}}}")
    return lines


def opened_cell(text, cell="qvco"):
    """The netlist text with the named cell replaced by its flattened copy with opened loops and probes."""
    cells = subcircuits(text)
    if cell not in cells:
        raise LoopError(f"the netlist has no subcircuit {cell}")
    ports = cells[cell][0]
    lines, moved = open_loops(flatten(cells, cell))
    body = "\n".join([f".subckt {cell} {' '.join(ports)}"] + lines + probes() + [".ends"])
    kept = re.sub(rf"^\.subckt\s+{cell}\s.*?^\.ends\b[^\n]*", lambda match: body, text, count=1,
                  flags=re.M | re.S | re.I)
    if kept == text:
        raise LoopError(f"could not replace subcircuit {cell}")
    return kept, moved


# LOOP GAIN
# The two runs of a core give the 2 x 2 admittance matrix of the circuit seen
# from the tank side (a) and the gate side (b) of the opening, differential,
# with currents drawn into the circuit. Its non-reciprocal part Yba - Yab is
# the pair's transconductance. At 100 kHz that is gm_n + gm_p of the devices;
# near the carrier it also holds body transconductance driven through the
# gate-body capacitance, which the loop gain books in the tank instead. The
# closed-loop admittance Ytot = Yaa + Yab + Yba + Ybb plus gm_n + gm_p is the
# loaded tank, 2/Rp.

def middlebrook(voltage_ratio, current_ratio):
    """Return ratio T from the voltage and current injection ratios at one break.

    voltage_ratio is -v_out/v_in with a series source between the loop's
    output side and its input side, current_ratio is i_out/i_in, the currents
    drawn by the two sides from a shunt source. T is negative for positive
    feedback.
    """
    voltage_ratio = np.asarray(voltage_ratio)
    current_ratio = np.asarray(current_ratio)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def two_port(voltage_run, current_run):
    """(Ytot, gm, T) against frequency from the voltage and current injections.

    Each run is (v_a, v_b, i_a) with i_a the current that the series source
    passes into the tank side. The voltage run's source carries 1 in all from
    b to a and nothing else is injected; the current run's shunt sources inject
    1 in all into the gate side.
    """
    va1, vb1, ia1 = (np.asarray(x) for x in voltage_run)
    va2, vb2, ia2 = (np.asarray(x) for x in current_run)
    ib1 = -ia1
    ib2 = 1 - ia2
    determinant = va1 * vb2 - vb1 * va2
    if np.any(np.abs(determinant) == 0) or np.any(np.abs(va2) == 0) or np.any(np.abs(vb1) == 0):
        raise LoopError("the two injections do not determine the admittances")
    yaa = (ia1 * vb2 - vb1 * ia2) / determinant
    yab = (va1 * ia2 - ia1 * va2) / determinant
    yba = (ib1 * vb2 - vb1 * ib2) / determinant
    ybb = (va1 * ib2 - ib1 * va2) / determinant
    total = yaa + yab + yba + ybb
    return total, yba - yab, middlebrook(-va1 / vb1, ia2 / ib2)


def crossings(frequency, values):
    """(frequency, index, share) where the imaginary part of values changes sign."""
    frequency = np.asarray(frequency, dtype=float)
    imag = np.asarray(values).imag
    found = []
    for index in np.nonzero(np.sign(imag[:-1]) * np.sign(imag[1:]) < 0)[0]:
        share = imag[index] / (imag[index] - imag[index + 1])
        found.append((frequency[index] + share * (frequency[index + 1] - frequency[index]), index, share))
    return found


def at_crossing(values, index, share):
    values = np.asarray(values)
    return values[index] + share * (values[index + 1] - values[index])


def device_gm(low_gm):
    """gm_n + gm_p from the pair's transconductance at the low frequencies, which must agree."""
    values = np.asarray(low_gm)
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise LoopError("no transconductance at the low frequencies")
    real = values.real
    if np.min(real) <= 0:
        raise LoopError("the pair's transconductance is not positive at the low frequencies")
    if np.ptp(real) > LOW_SPREAD * np.mean(real):
        raise LoopError(f"the pair's transconductance moves by {100 * np.ptp(real) / np.mean(real):.3g}% at the low frequencies")
    return float(np.mean(real))


def loop_figures(frequency, total, transconductance, return_ratio):
    """Loop gain gm Rp/2 where the closed-loop susceptance crosses zero, with Rp and the return ratio there.

    transconductance is gm_n + gm_p. Where the susceptance crosses zero more
    than once, the crossing with the least tank conductance is the tank's
    resonance.
    """
    frequency = np.asarray(frequency, dtype=float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise LoopError("the sweep is empty or does not increase")
    for values in (total, return_ratio):
        if len(values) != len(frequency) or not np.all(np.isfinite(values)):
            raise LoopError("the admittances are not finite over the sweep")
    if not transconductance > 0:
        raise LoopError("the pair's transconductance is not positive")
    points = []
    for at, index, share in crossings(frequency, total):
        conductance = at_crossing(total, index, share).real + transconductance
        if conductance > 0:
            points.append((conductance, at))
    if not points:
        raise LoopError("the closed-loop susceptance never crosses zero with a positive tank conductance")
    conductance, at = min(points)
    ratios = [(at_crossing(-np.asarray(return_ratio), index, share).real, where)
              for where, index, share in crossings(frequency, -np.asarray(return_ratio))]
    if not ratios:
        raise LoopError("the return ratio is never real in the sweep")
    ratio = min(ratios, key=lambda item: abs(item[1] - at))[0]
    return {"frequency": at, "loop_gain": transconductance / conductance, "gm": transconductance,
            "rp": 2 / conductance, "return_ratio": ratio}


def worst_core(cores):
    """The core with the lower loop gain."""
    if not cores:
        raise LoopError("no core was measured")
    return min(cores, key=lambda core: cores[core]["loop_gain"])


def read_run(path, plus, minus):
    """(frequency, (v_a, v_b, i_a)) of one AC run, differential."""
    try:
        frequency, columns = read_wrdata(path)
        p, m = plus.lower(), minus.lower()

        def phasor(name):
            return column(columns, f"re_{name}", path) + 1j * column(columns, f"im_{name}", path)

        return frequency, (phasor(f"v_{p}") - phasor(f"v_{m}"), phasor(f"g_{p}") - phasor(f"g_{m}"),
                           phasor(f"i_{p}") - phasor(f"i_{m}"))
    except MeasureError as error:
        raise LoopError(str(error))


def paired(voltage_path, current_path, plus, minus):
    voltage_frequency, voltage_run = read_run(voltage_path, plus, minus)
    current_frequency, current_run = read_run(current_path, plus, minus)
    if len(voltage_frequency) != len(current_frequency) or not np.allclose(voltage_frequency, current_frequency):
        raise LoopError(f"{voltage_path} and {current_path} do not share a sweep")
    return voltage_frequency, two_port(voltage_run, current_run)


def core_figures(folder, name, plus, minus):
    """Loop figures of one core from its voltage and current runs, each at low frequency and near the carrier."""
    _, (_, low_gm, _) = paired(folder / f"{name}_v_low.txt", folder / f"{name}_i_low.txt", plus, minus)
    frequency, (total, _, return_ratio) = paired(folder / f"{name}_v.txt", folder / f"{name}_i.txt", plus, minus)
    return loop_figures(frequency, total, device_gm(low_gm), return_ratio)


# DECKS

def used_kit_cells(paths):
    """Names of the kit's logic cells that the given files instantiate, in order of first use."""
    names = []
    for path in paths:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise LoopError(f"{path}: {error.strerror}")
        for line in logical_lines(text):
            if line[0].lower() == "x":
                names += re.findall(r"\bsky130_fd_sc_hd__\w+", line)
    return list(dict.fromkeys(names))


def kit_cells(library, names):
    """The named subcircuits of the kit's cell library, as text."""
    try:
        text = Path(library).read_text()
    except OSError as error:
        raise LoopError(f"{library}: {error.strerror}")
    found = []
    for name in names:
        match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b.*?$", text, re.M | re.S | re.I)
        if not match:
            raise LoopError(f"{library} has no {name}")
        found.append(match.group(0))
    return "\n".join(found)


def injection_params(cores, measured, injection):
    """.param lines that put the injection of one kind ("v" or "i") into the measured core alone, +1/2 and -1/2."""
    plus, minus = cores[measured]
    values = {f"loop_{kind}_{net.lower()}": 0.0 for kind in "vi" for nets in cores.values() for net in nets}
    values[f"loop_{injection}_{plus.lower()}"] = 0.5
    values[f"loop_{injection}_{minus.lower()}"] = -0.5
    return "\n".join(f".param {name}={value}" for name, value in values.items())


def analyses(plus, minus, output, cell=""):
    """Control lines of the two AC sweeps, writing the tank and gate voltages and the probe currents.

    cell is the instance path of the opened cell, such as "xcore.xqvco.".
    """
    p, m = plus.lower(), minus.lower()
    vectors = {f"v_{p}": f"v({p})", f"v_{m}": f"v({m})",
               f"g_{p}": f"v({cell}{p}_loop)", f"g_{m}": f"v({cell}{m}_loop)",
               f"i_{p}": f"i(v.{cell}vloop_{p})" if cell else f"i(vloop_{p})",
               f"i_{m}": f"i(v.{cell}vloop_{m})" if cell else f"i(vloop_{m})"}
    lets = "\n".join(f"let re_{name} = real({vector})\nlet im_{name} = imag({vector})" for name, vector in vectors.items())
    written = " ".join(f"re_{name} im_{name}" for name in vectors)
    start, stop, points = SWEEP
    return f"""set wr_singlescale
set wr_vecnames
ac lin 3 {LOW[0]:.6e} {LOW[1]:.6e}
{lets}
wrdata {output}_low.txt {written}
ac lin {points} {start:.6e} {stop:.6e}
{lets}
wrdata {output}.txt {written}"""


def loop_deck(header, netlist, cells, measured, injection, output):
    """One AC run of the core at code 7 with one injection into the measured core."""
    plus, minus = CORES[measured]
    held = [net for core, nets in CORES.items() if core != measured for net in nets]
    holds = "\n".join(f"chold_{net.lower()} {net.lower()} 0 1" for net in held)
    p, m = plus.lower(), minus.lower()
    return f"""Intaq start-up loop gain, {measured} core, {'voltage' if injection == 'v' else 'current'} injection
.include {header}
.include {netlist}
{cells}
.include {ROOT}/benches/surroundings.spice
.include {ROOT}/spice/intaq.spice
{injection_params(CORES, measured, injection)}

* Code 7, REF stopped low, ENABLE, BIAS_EN and DET_EN high as in a wake-up.
* The drivers invert.
vdd vdd 0 {{vdd}}
vddb vddb 0 {{vdd}}
vtune_src vtune_src 0 0.85
vref ref_b 0 {{vdd}}
ven enable_b 0 0
vrst rst_n_b 0 0
vcode code_b 0 0
xsur vdd vddb 0 ibias vtune vtune_src ip in qp qn ref enable rst_n code0 code1 code2
+ ref_b enable_b rst_n_b code_b code_b code_b surroundings
xcore vdd 0 ibias ref enable code0 code1 code2 vtune ip in qp qn clk vdd vdd det
+ intaq_core

* The other core's tank is held at AC ground, so nothing returns through the coupling.
{holds}

.control
op
let tail_margin_v = @m.xcore.xbias.xmtli.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xbias.xmtli.msky130_fd_pr__nfet_01v8[vdsat]
let body_bias_n_v = v(xcore.vbn)
let body_bias_p_v = v(vdd) - v(xcore.vbp)
let imbalance_mv = 1000 * abs(v({p}) - v({m}))
echo "op tail_margin_v = $&tail_margin_v"
echo "op body_bias_n_v = $&body_bias_n_v"
echo "op body_bias_p_v = $&body_bias_p_v"
echo "op imbalance_mv = $&imbalance_mv"
{analyses(plus, minus, output, "xcore.xqvco.")}
.endc
.end
"""


def run_ngspice(text, name, folder):
    path = folder / f"{name}.sp"
    path.write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log_text = (folder / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*error|no convergence|simulation\(s\) aborted", log_text, re.M | re.I):
        raise LoopError(f"ngspice failed on {name}, see {folder / (name + '.log')}")


def read_op(path):
    """{name: value} from the operating-point lines ("op name = value") of a loop deck's log."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LoopError(f"{path}: {error.strerror}")
    values = {}
    for line in text.splitlines():
        match = re.match(r"\s*op (\w+) = (\S+)\s*$", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise LoopError(f"{path}: {line.strip()} is not a number")
    for name in ("tail_margin_v", "body_bias_n_v", "body_bias_p_v", "imbalance_mv"):
        if name not in values or not math.isfinite(values[name]):
            raise LoopError(f"{path}: no {name}")
    return values


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    except KeyError as error:
        raise LoopError(f"signoff environment incomplete: {error}")
    if "SPICE_USERINIT_DIR" not in os.environ:
        raise LoopError("SPICE_USERINIT_DIR is not set, so ngspice would miss signoff's start-up file")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        text = netlist.read_text()
    except OSError as error:
        raise LoopError(f"{netlist}: {error.strerror}")
    opened, moved = opened_cell(text)
    opened_path = folder / "cells_opened.spice"
    opened_path.write_text(opened)
    cells = kit_cells(Path(pdk) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
                      used_kit_cells(ROOT / path for path in LEVELS_ABOVE))

    figures, cores = {}, {}
    for core, (plus, minus) in CORES.items():
        for injection in "vi":
            name = f"loop_{core}_{injection}"
            run_ngspice(loop_deck(header, opened_path, cells, core, injection, name), name, folder)
            op = read_op(folder / f"{name}.log")
            if op["imbalance_mv"] > BALANCE_MV:
                raise LoopError(f"{name}: the operating point is not balanced ({op['imbalance_mv']:.3g} mV across {plus}, {minus})")
            if not figures:
                figures = {key: op[key] for key in ("tail_margin_v", "body_bias_n_v", "body_bias_p_v")}
        cores[core] = core_figures(folder, f"loop_{core}", plus, minus)

    figures["loop_gain"] = cores[worst_core(cores)]["loop_gain"]
    for core, found in cores.items():
        figures[f"loop_gain_{core}"] = found["loop_gain"]
        figures[f"return_ratio_{core}"] = found["return_ratio"]
        figures[f"f_res_{core}_ghz"] = found["frequency"] / 1e9
        figures[f"gm_{core}_ms"] = found["gm"] * 1e3
        figures[f"rp_{core}_ohm"] = found["rp"]
    figures["pair_nfet_um"] = moved[("i", "IN", "sky130_fd_pr__nfet_01v8")]
    figures["pair_pfet_um"] = moved[("i", "IN", "sky130_fd_pr__pfet_01v8")]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except LoopError as error:
        print(f"startup_loop: {error}", file=sys.stderr)
        sys.exit(1)
