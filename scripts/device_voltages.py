#!/usr/bin/env python3

import argparse
import re
import sys

import numpy as np

from lo_measure import MeasureError

MOS_MODEL = re.compile(r"^sky130_fd_pr__([np])fet_01v8(_lvt|_hvt)?$")
KIT_DEVICE = "sky130_fd_pr__"
GROUND = ("0", "gnd")
TERMINALS = ("drain", "gate", "source", "body")


# NETLIST

class Subcircuit:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.elements = []


def logical_lines(path):
    """Lines of a SPICE file with continuations joined, comments and control blocks dropped."""
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}")
    lines = []
    in_control = False
    for number, line in enumerate(raw, start=1):
        text = line.strip()
        lowered = text.lower()
        if in_control:
            in_control = not lowered.startswith(".endc")
            continue
        if lowered.startswith(".control"):
            in_control = True
            continue
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise MeasureError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
            continue
        lines.append((number, text))
    return lines


def element(line):
    """Name, nets and model of an instance or MOS line."""
    path, number, text = line
    tokens = text.lower().split()
    name = tokens[0]
    if name.startswith("m"):
        if len(tokens) < 6 or "=" in "".join(tokens[1:6]):
            raise MeasureError(f"{path}:{number}: MOS line without four nets and a model")
        return name, tokens[1:5], tokens[5]
    first_parameter = next((index for index, token in enumerate(tokens)
                            if "=" in token or token == "params:"), len(tokens))
    for token in tokens[first_parameter:]:
        if token != "params:" and not re.fullmatch(r"[^=]+=[^=]+", token):
            raise MeasureError(f"{path}:{number}: unreadable parameter {token}")
    if first_parameter < 3:
        raise MeasureError(f"{path}:{number}: instance without nets and a subcircuit")
    return name, tokens[1:first_parameter - 1], tokens[first_parameter - 1]


def read_netlist(paths):
    """Subcircuits by name and the top level of several SPICE files.

    Instance lines are kept as text and read only where the search passes, so
    a line elsewhere in a file that this reader does not follow stays harmless.
    """
    subcircuits = {}
    top = Subcircuit("", [])
    for path in paths:
        current = top
        for number, text in logical_lines(path):
            lowered = text.lower()
            if lowered.startswith(".subckt"):
                tokens = lowered.split()
                if len(tokens) < 2:
                    raise MeasureError(f"{path}:{number}: subcircuit without a name")
                ports = [token for token in tokens[2:] if "=" not in token and token != "params:"]
                current = Subcircuit(tokens[1], ports)
                subcircuits[current.name] = current
            elif lowered.startswith(".ends"):
                current = top
            elif lowered[0] in "xm":
                current.elements.append((path, number, text))
    return subcircuits, top


def instance(container, name):
    matches = [line for line in container.elements if line[2].split()[0].lower() == name]
    if len(matches) != 1:
        raise MeasureError(f"{len(matches)} instances {name} in {container.name or 'the top level'}")
    return element(matches[0])[1:]


def find_cell(subcircuits, top, path):
    """Chain of (instance, nets, subcircuit) from the top level down to an instance path."""
    chain = []
    container = top
    for name in path.lower().split("."):
        nets, model = instance(container, name)
        if model not in subcircuits:
            raise MeasureError(f"{name} is an instance of {model}, which no file defines")
        container = subcircuits[model]
        if len(nets) != len(container.ports):
            raise MeasureError(f"{name} has {len(nets)} nets, {model} has {len(container.ports)} ports")
        chain.append((name, nets, container))
    return chain


def resolve(chain, net):
    """Node name in the simulator for a net seen inside the last subcircuit of chain."""
    for depth in range(len(chain) - 1, -1, -1):
        if net in GROUND:
            return "0"
        name, nets, subcircuit = chain[depth]
        if net not in subcircuit.ports:
            return ".".join([link[0] for link in chain[:depth + 1]] + [net])
        net = nets[subcircuit.ports.index(net)]
    return "0" if net in GROUND else net


def devices(subcircuits, chain):
    """Every 1.8 V MOS device below the last subcircuit of chain, with its nodes."""
    found = []
    for line in chain[-1][2].elements:
        name, nets, model = element(line)
        mos = MOS_MODEL.match(model)
        if mos:
            if len(nets) != 4:
                raise MeasureError(f"{line[0]}:{line[1]}: {name} ({model}) has {len(nets)} terminals")
            found.append({
                "name": ".".join([link[0] for link in chain] + [name]),
                "kind": mos.group(1),
                "model": model,
                "nodes": dict(zip(TERMINALS, (resolve(chain, net) for net in nets))),
            })
        elif model in subcircuits:
            child = subcircuits[model]
            if len(nets) != len(child.ports):
                raise MeasureError(f"{name} has {len(nets)} nets, {model} has {len(child.ports)} ports")
            found += devices(subcircuits, chain + [(name, nets, child)])
        elif not model.startswith(KIT_DEVICE):
            raise MeasureError(f"{line[0]}:{line[1]}: {name} is an instance of {model}, which no file defines")
    return found


def cell_devices(netlists, paths):
    """Devices of each instance path, read from the netlists that the simulator ran."""
    subcircuits, top = read_netlist(netlists)
    found = []
    for path in paths:
        chain = find_cell(subcircuits, top, path)
        inside = devices(subcircuits, chain)
        if not inside:
            raise MeasureError(f"{path} holds no 1.8 V MOS device")
        found += inside
    return found


# VOLTAGES

def read_raw(path):
    """Vector names and values of an ngspice raw file of one real plot, binary or ASCII."""
    try:
        with open(path, "rb") as handle:
            content = handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}")
    header = {}
    names = []
    position = 0
    while True:
        end = content.find(b"\n", position)
        if end < 0:
            raise MeasureError(f"{path}: raw header without Binary: or Values:")
        line = content[position:end].decode("ascii", "replace")
        position = end + 1
        if line.strip() in ("Binary:", "Values:"):
            break
        if line.startswith("\t"):
            fields = line.split()
            if len(fields) < 3 or fields[0] != str(len(names)):
                raise MeasureError(f"{path}: unreadable variable line {line.strip()}")
            names.append(fields[1].lower())
        elif ":" in line:
            key, _, value = line.partition(":")
            header[key.strip().lower()] = value.strip()
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: raw header without its variable and point counts")
    if header.get("flags", "").lower() != "real" or count != len(names) or points < 2:
        raise MeasureError(f"{path}: not a real plot of {count} variables")
    if line.strip() == "Binary:":
        body = content[position:]
        if len(body) != 8 * count * points:
            raise MeasureError(f"{path}: {len(body)} bytes of values, {8 * count * points} expected")
        data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    else:
        fields = content[position:].split()
        if len(fields) != (count + 1) * points:
            raise MeasureError(f"{path}: {len(fields)} fields of values, {(count + 1) * points} expected")
        try:
            data = np.array(fields, dtype=float).reshape(points, count + 1)[:, 1:]
        except ValueError:
            raise MeasureError(f"{path}: not a number among the values")
    return names, data


def read_wrdata(path):
    """Column names and values of a wrdata file with a header row."""
    try:
        with open(path) as handle:
            names = handle.readline().lower().split()
            data = np.loadtxt(handle, ndmin=2)
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}")
    except ValueError as error:
        raise MeasureError(f"{path}: {error}")
    if len(names) < 2 or data.shape[0] < 2:
        raise MeasureError(f"{path}: no data")
    if data.shape[1] != len(names):
        raise MeasureError(f"{path}: {data.shape[1]} columns, header has {len(names)}")
    return names, data


def read_nodes(path, nodes):
    """Time and the voltage of each node from a raw file or a wrdata file.

    The wake-up runs hold tens of thousands of points, so numpy reads them whole.
    """
    try:
        with open(path, "rb") as handle:
            raw = handle.read(6) == b"Title:"
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}")
    names, data = read_raw(path) if raw else read_wrdata(path)
    if names[0] != "time":
        raise MeasureError(f"{path}: the first column is {names[0]}, not time")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    volts = {}
    for node in nodes:
        if node == "0":
            volts[node] = np.zeros(len(time))
        elif f"v({node})" in names:
            volts[node] = data[:, names.index(f"v({node})")].copy()
        else:
            raise MeasureError(f"{path}: node {node} was not saved")
    return time, volts


class Worst:
    """Largest value seen so far, with the device, the terminal pair and the time."""

    def __init__(self):
        self.value = -np.inf
        self.where = None

    def offer(self, values, time, device, pair, path):
        index = int(np.argmax(values))
        if values[index] > self.value:
            self.value = float(values[index])
            self.where = (device, pair, float(time[index]), path)


def device_figures(devices, paths):
    """Largest |Vgs|, |Vgd|, |Vds| and body biases over every device and run.

    Each figure takes the terminal voltages at the same instant. Source and
    drain are symmetric, so both junctions and both gate pairs count.
    """
    if not devices or not paths:
        raise MeasureError("no device or no run to read")
    distinct = {}
    for device in devices:
        distinct.setdefault((device["kind"], tuple(device["nodes"].values())), device)
    worst = {name: Worst() for name in ("device_v_max", "nmos_forward_v", "pmos_forward_v", "body_reverse_v")}
    ranges = {}
    for path in paths:
        time, volts = read_nodes(path, {node for device in devices for node in device["nodes"].values()})
        for node, values in volts.items():
            low, high = ranges.get(node, (np.inf, -np.inf))
            ranges[node] = (min(low, float(np.min(values))), max(high, float(np.max(values))))
        for device in distinct.values():
            drain, gate, source, body = (volts[device["nodes"][terminal]] for terminal in TERMINALS)
            for pair, values in (("gate-source", gate - source), ("gate-drain", gate - drain),
                                 ("drain-source", drain - source)):
                worst["device_v_max"].offer(np.abs(values), time, device, pair, path)
            sign = 1.0 if device["kind"] == "n" else -1.0
            forward = "nmos_forward_v" if device["kind"] == "n" else "pmos_forward_v"
            for pair, junction in (("body-source", body - source), ("body-drain", body - drain)):
                worst[forward].offer(sign * junction, time, device, pair, path)
                worst["body_reverse_v"].offer(-sign * junction, time, device, pair, path)
    # A cell without PMOS or NMOS prints no figure for them, so a row on one fails.
    return {name: entry for name, entry in worst.items() if entry.where is not None}, ranges


def describe(name, worst):
    device, pair, instant, path = worst.where
    nets = ", ".join(f"{terminal} {device['nodes'][terminal]}" for terminal in TERMINALS)
    return (f"{name} {worst.value + 0.0:.4f} V, {pair} of {device['name']} ({device['model']}; {nets})"
            f" at {instant * 1e9:.3f} ns in {path}")


def report(found, worst, ranges, cells, label=""):
    prefix = f"{label}_" if label else ""
    print(f"devices read: {len(found)} in {' '.join(cells)}")
    for node in sorted(ranges):
        print(f"node {node} from {ranges[node][0]:.4f} to {ranges[node][1]:.4f} V")
    for name, entry in worst.items():
        print(describe(prefix + name, entry))
    for name, entry in worst.items():
        print(f"{prefix}{name} = {entry.value + 0.0:.6g}")


def main(argv):
    parser = argparse.ArgumentParser(description="Largest voltages across the MOS devices of cells")
    parser.add_argument("--netlist", nargs="+", required=True, help="the deck and cell netlists as simulated")
    parser.add_argument("--cell", nargs="+", required=True, help="instance paths such as xcore.xqvco")
    parser.add_argument("--beside", nargs="+", default=[], metavar="LABEL=PATH",
                        help="more instance paths, each printed on its own under LABEL_")
    parser.add_argument("files", nargs="+", help="wrdata files with the cells' node voltages")
    arguments = parser.parse_args(argv[1:])
    groups = [("", arguments.cell)]
    try:
        for entry in arguments.beside:
            label, _, path = entry.partition("=")
            if not label or not path:
                raise MeasureError(f"--beside {entry} is not LABEL=PATH")
            groups.append((label, [path]))
        results = []
        for label, cells in groups:
            found = cell_devices(arguments.netlist, cells)
            results.append((found, *device_figures(found, arguments.files), cells, label))
    except MeasureError as error:
        print(f"device_voltages: {error}", file=sys.stderr)
        return 1
    for result in results:
        report(*result)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
