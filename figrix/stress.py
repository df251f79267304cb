import re
from pathlib import Path

import numpy as np

LIMIT_1V8 = 1.95  # V across any two terminals of a 1.8 V device at ff

CLASSES = {"01v8": "1v8", "g5v0d10v5": "5v"}
GLOBAL_NETS = ("0", "gnd")


class StressError(Exception):
    pass


def device_class(model):
    for key, name in CLASSES.items():
        if key in model:
            return name
    return None


# NETLIST

_ASSIGN = re.compile(r"\s*=\s*")
_QUOTED = re.compile(r"'[^']*'")
_BRACED = re.compile(r"\{[^}]*\}")

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError("continuation line with nothing to continue: %r" % raw)
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [_QUOTED.sub("x", _BRACED.sub("x", _ASSIGN.sub("=", line))) for line in lines]


def _subckt_bodies(text):
    """Every subcircuit of a netlist as {name: (ports, [logical lines])}."""
    bodies, current = {}, None
    for line in _logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise StressError("subckt %s opens inside %s" % (tokens[1], current))
            if len(tokens) < 2:
                raise StressError("subckt line without a name: %r" % line)
            current = tokens[1].lower()
            bodies[current] = ([t.lower() for t in tokens[2:] if "=" not in t], [])
        elif keyword.startswith(".ends"):
            if current is None:
                raise StressError(".ends with no open subckt")
            current = None
        elif current is not None:
            bodies[current][1].append(line)
    if current is not None:
        raise StressError("subckt %s has no .ends" % current)
    return bodies


def _devices(bodies, name, prefix, mapping, depth):
    """Transistors of one subcircuit, with instance paths and nets seen from the top subcircuit."""
    if depth > 8:
        raise StressError("subckt %s nests deeper than 8 levels" % name)
    devices = []
    for line in bodies[name][1]:
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword.startswith("."):
            raise StressError("unexpected %r inside %s" % (tokens[0], name))
        nodes = [t for t in tokens[1:] if "=" not in t]
        nets = [n.lower() for n in nodes[:-1]]
        seen = [net if net in GLOBAL_NETS else mapping.get(net, prefix + net) for net in nets]
        if keyword[0] == "x":
            if len(nodes) < 2:
                raise StressError("instance without nets or model: %r" % line)
            model = nodes[-1].lower()
            kind = device_class(model)
            if kind is not None:
                if len(nets) != 4:
                    raise StressError("transistor %s has %d nets, not 4" % (tokens[0], len(nets)))
                devices.append((prefix + keyword, model, seen))
            elif "fet" in model:
                raise StressError("transistor model of no known class: %s" % model)
            elif model in bodies:
                ports = bodies[model][0]
                if len(nets) != len(ports):
                    raise StressError("%s has %d nets for the %d ports of %s" % (tokens[0], len(nets), len(ports), model))
                devices += _devices(bodies, model, prefix + keyword + ".", dict(zip(ports, seen)), depth + 1)
            elif not model.startswith("sky130_fd_pr__"):
                raise StressError("instance of a cell the netlist does not define: %r" % line)
        elif keyword[0] in "crdl":
            if len(nodes) < 3:
                raise StressError("element line too short: %r" % line)
        else:
            raise StressError("element the stress check does not know: %r" % line)
    return devices


def read_subckt(text, name):
    """Ports and transistors of one subcircuit and the subcircuits it places, as (ports, [(device, model, nets)]).

    A transistor inside a placed subcircuit is named by its instance path (xc0.xm1), and its
    inner nets likewise (xc0.tail), as ngspice names them below the top instance.
    """
    bodies = _subckt_bodies(text)
    if name.lower() not in bodies:
        raise StressError("no subckt %s in the netlist" % name)
    ports = bodies[name.lower()][0]
    devices = _devices(bodies, name.lower(), "", {port: port for port in ports}, 0)
    if not devices:
        raise StressError("subckt %s has no transistors" % name)
    return ports, devices


def read_instances(text, subckt):
    """Top-level instances of a subcircuit in a deck, as {instance: [nets in port order]}."""
    instances = {}
    depth = 0
    for line in _logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword.startswith(".ends"):
            depth -= 1
        elif depth == 0 and keyword[0] == "x":
            nodes = [t.lower() for t in tokens[1:] if "=" not in t]
            if nodes and nodes[-1] == subckt.lower():
                instances[keyword] = nodes[:-1]
    if not instances:
        raise StressError("no instance of %s in the deck" % subckt)
    return instances


# WAVEFORMS

def _vector_name(label):
    label = label.strip().lower()
    if label.startswith("v(") and label.endswith(")"):
        return label[2:-1]
    return label


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_vecnames, as {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise StressError("no waveform file %s" % path)
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0].lower() != "time":
            raise StressError("%s has no wr_vecnames header" % path)
        try:
            values = np.array(handle.read().split(), dtype=float)
        except ValueError as error:
            raise StressError("%s holds a value that is not a number: %s" % (path, error))
    if values.size == 0 or values.size % len(header):
        raise StressError("%s has %d values for %d columns" % (path, values.size, len(header)))
    table = values.reshape(-1, len(header))
    if table.shape[0] < 2:
        raise StressError("%s has fewer than two time points" % path)
    columns = {}
    for index, label in enumerate(header):
        columns.setdefault(_vector_name(label), table[:, index])
    return columns


def node_voltage(voltages, node):
    if node in ("0", "gnd"):
        return np.zeros_like(voltages["time"])
    if node not in voltages:
        raise StressError("node %s is missing from the waveforms" % node)
    return voltages[node]


# STRESS

def device_stress(ports, devices, instances, voltages):
    """Worst |V(a) - V(b)| over every pair of terminals, per class, as {class: (volts, where)}."""
    worst = {}
    for instance, nets in instances.items():
        if len(nets) != len(ports):
            raise StressError("%s has %d nets for %d ports" % (instance, len(nets), len(ports)))
        outside = dict(zip(ports, nets))
        for device, model, terminals in devices:
            waves = [node_voltage(voltages, outside.get(net, "%s.%s" % (instance, net)))
                     for net in terminals]
            kind = device_class(model)
            for first in range(4):
                for second in range(first + 1, 4):
                    step = np.abs(waves[first] - waves[second])
                    peak = float(step.max())
                    if kind not in worst or peak > worst[kind][0]:
                        where = "%s.%s %s-%s at %.4g s" % (
                            instance, device, "dgsb"[first], "dgsb"[second],
                            voltages["time"][int(step.argmax())])
                        worst[kind] = (peak, where)
    return worst


def stress_from_text(netlist_text, deck_text, waveforms, subckt):
    ports, devices = read_subckt(netlist_text, subckt)
    instances = read_instances(deck_text, subckt)
    return device_stress(ports, devices, instances, read_wrdata(waveforms))


def within_rating(worst):
    if "1v8" not in worst:
        raise StressError("no 1.8 V device was checked")
    return worst["1v8"][0] <= LIMIT_1V8
