#!/usr/bin/env python3
"""Shrinks Magic's extracted netlist of a drawn block for the whole-circuit runs.

Magic writes every finger as a device and every resistor bar as a device with its own
internal nodes, and about 3,500 capacitors for the bank. That made a run of the VCO five
times slower than the schematic. We merge the fingers of each device back into one
instance with nf, cut each chain of resistor bars into a few segments (so the bars'
spread capacitance still sits along the resistor), and put coupling capacitors below a
threshold to ground at both ends. Every capacitance of Magic's netlist stays in the
result, and the devices match the schematic, so the same LVS holds.
"""

import argparse
import collections
import math
import sys
from pathlib import Path


class NetlistError(Exception):
    pass


Device = collections.namedtuple("Device", "name nodes model params")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise NetlistError(f"{where}: not a plain number: {text!r}") from None
    if not math.isfinite(value):
        raise NetlistError(f"{where}: {text!r}")
    return value


def read(path):
    """The subcircuit's name, ports, devices and capacitors (a, b, farads)."""
    try:
        text = Path(path).read_text()
    except OSError as problem:
        raise NetlistError(f"cannot read {path}: {problem}") from problem

    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}: continuation before any line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    name = ports = None
    devices, capacitors = [], []
    ended = False
    for number_, line in enumerate(lines, 1):
        fields = line.split()
        where = f"{path}:{number_}"
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise NetlistError(f"{where}: a second subcircuit")
            name, ports = fields[1], fields[2:]
        elif keyword == ".ends":
            ended = True
        elif name is None or ended:
            raise NetlistError(f"{where}: a line outside the subcircuit")
        elif keyword.startswith("c"):
            if len(fields) != 4:
                raise NetlistError(f"{where}: expected 'C a b value'")
            capacitors.append((fields[1], fields[2], number(fields[3], where)))
        elif keyword.startswith("x"):
            nodes = [field for field in fields[1:] if "=" not in field]
            params = {}
            for field in fields[1:]:
                if "=" in field:
                    key, value = field.split("=", 1)
                    params[key.lower()] = number(value, where)
            if "m" in params:
                raise NetlistError(f"{where}: m= is not handled")
            devices.append(Device(fields[0], nodes[:-1], nodes[-1], params))
        else:
            raise NetlistError(f"{where}: unknown line {line!r}")
    if name is None or not ended:
        raise NetlistError(f"{path}: no complete subcircuit")
    return name, ports, devices, capacitors


def kind(device):
    model = device.model.lower()
    if "fet" in model and len(device.nodes) == 4:
        return "mos"
    if "res_" in model and len(device.nodes) == 3:
        return "res"
    if "cap_" in model and len(device.nodes) == 2:
        return "cap"
    raise NetlistError(f"{device.name}: no rule for {device.model} with {len(device.nodes)} nodes")


def merge_fingers(devices):
    """One instance per transistor: fingers with the same gate, body, length and drain-source pair."""
    merged = collections.OrderedDict()
    for device in devices:
        drain, gate, source, body = device.nodes
        if drain == source:
            continue
        for key in ("w", "l"):
            if key not in device.params:
                raise NetlistError(f"{device.name}: no {key}")
        first, second = sorted((drain, source))
        turned = (drain, source) != (first, second)
        key = (device.model, gate, body, device.params["l"], first, second)
        total = merged.setdefault(key, dict.fromkeys(("w", "nf", "ad", "as", "pd", "ps"), 0.0))
        total["w"] += device.params["w"]
        total["nf"] += device.params.get("nf", 1)
        near, far = ("as", "ad") if turned else ("ad", "as")
        total["ad"] += device.params.get(near, 0.0)
        total["as"] += device.params.get(far, 0.0)
        total["pd"] += device.params.get("p" + near[1], 0.0)
        total["ps"] += device.params.get("p" + far[1], 0.0)
    result = []
    for (model, gate, body, length, drain, source), total in merged.items():
        params = dict(total, l=length)
        params["nf"] = int(round(params["nf"]))
        result.append(Device(None, [drain, gate, source, body], model, params))
    return result


def resistor_chains(resistors, keep):
    """Chains of bars joined at nodes that nothing else touches: (nodes along it, bars)."""
    touching = collections.defaultdict(list)
    for index, bar in enumerate(resistors):
        touching[bar.nodes[0]].append(index)
        touching[bar.nodes[1]].append(index)

    def inner(node):
        bars = touching[node]
        if node in keep or len(bars) != 2:
            return False
        one, other = (resistors[index] for index in bars)
        return one.model == other.model and one.nodes[2] == other.nodes[2]

    used = set()
    chains = []
    for start, bar in enumerate(resistors):
        if start in used:
            continue
        used.add(start)
        nodes = [bar.nodes[0], bar.nodes[1]]
        bars = [start]
        for end in (0, -1):
            node = nodes[end]
            while inner(node):
                following = [index for index in touching[node] if index not in used]
                if not following:
                    break
                index = following[0]
                used.add(index)
                a, b = resistors[index].nodes[:2]
                node = b if a == node else a
                if end == 0:
                    nodes.insert(0, node)
                    bars.insert(0, index)
                else:
                    nodes.append(node)
                    bars.append(index)
        chains.append((nodes, bars))
    return chains


def shorten_chains(resistors, keep, segments):
    """Resistors of at most `segments` pieces, and where each dropped node's capacitance goes."""
    result = []
    spread = {}
    for nodes, bars in resistor_chains(resistors, keep):
        lengths = [resistors[index].params.get("l") for index in bars]
        if None in lengths:
            raise NetlistError(f"{resistors[bars[0]].name}: no l")
        count = len(bars)
        cuts = sorted({round(count * part / segments) for part in range(1, segments)} - {0, count})
        bounds = [0] + cuts + [count]
        for low, high in zip(bounds, bounds[1:]):
            first = resistors[bars[low]]
            total = sum(lengths[low:high])
            params = dict(first.params, l=total)
            result.append(Device(None, [nodes[low], nodes[high], first.nodes[2]], first.model, params))
            along = 0.0
            for position in range(low + 1, high):
                along += lengths[position - 1]
                share = along / total
                spread[nodes[position]] = ((nodes[low], 1 - share), (nodes[high], share))
    return result, spread


def reduce(ports, devices, capacitors, segments=3, ground_below=1e-15, ground="vss"):
    if ground not in ports:
        raise NetlistError(f"the ground net {ground} is not a port")
    groups = collections.defaultdict(list)
    for device in devices:
        groups[kind(device)].append(device)

    touched = set(ports)
    for device in groups["mos"] + groups["cap"]:
        touched.update(device.nodes)
    resistors, spread = shorten_chains(groups["res"], touched, segments)
    transistors = merge_fingers(groups["mos"])
    mims = [device for device in groups["cap"] if device.nodes[0] != device.nodes[1]]

    def ends(node):
        return spread.get(node, ((node, 1.0),))

    coupling = collections.Counter()
    for a, b, value in capacitors:
        for x, share_x in ends(a):
            for y, share_y in ends(b):
                if x != y:
                    coupling[tuple(sorted((x, y)))] += value * share_x * share_y

    if ground_below > 0:
        for pair, value in list(coupling.items()):
            if value < ground_below and ground not in pair:
                del coupling[pair]
                for node in pair:
                    coupling[tuple(sorted((node, ground)))] += value
    return resistors + transistors + mims, coupling


def read_series(path):
    """The layout script's series-resistance estimate: 'name ohms' lines, comments after '#'."""
    try:
        text = Path(path).read_text()
    except OSError as problem:
        raise NetlistError(f"cannot read {path}: {problem}") from problem
    values = {}
    for number_, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        where = f"{path}:{number_}"
        if len(fields) != 2:
            raise NetlistError(f"{where}: expected 'name ohms', found {line!r}")
        if fields[0] in values:
            raise NetlistError(f"{where}: {fields[0]} given twice")
        value = number(fields[1], where)
        if value < 0:
            raise NetlistError(f"{where}: {fields[0]} is negative")
        values[fields[0]] = value
    return values


def lump(ports, devices, series, ground="vss"):
    """Resistors in series with the terminals that the estimate names, since Magic's extraction holds none.

    mim_top and mim_bottom go between a MIM and its nets wherever its top plate is a port other than the
    ground; gate.MODEL goes into the gate of every transistor of that model whose gate is a port.
    Returns the devices with the new inner nodes and the resistors (a, b, ohms).
    """
    wanted = {key: value for key, value in series.items() if key in ("mim_top", "mim_bottom") or key.startswith("gate.")}
    if not wanted:
        raise NetlistError("the estimate names no terminal to lump (mim_top, mim_bottom or gate.MODEL)")
    used = set()
    result, resistors = [], []
    for device in devices:
        nodes = list(device.nodes)
        if kind(device) == "cap" and nodes[0] in ports and nodes[0] != ground and ground not in nodes:
            for index, key in ((0, "mim_top"), (1, "mim_bottom")):
                if key in wanted:
                    inner = f"lump{len(resistors) + 1}"
                    resistors.append((nodes[index], inner, wanted[key]))
                    nodes[index] = inner
                    used.add(key)
        key = f"gate.{device.model}"
        if kind(device) == "mos" and key in wanted and nodes[1] in ports:
            inner = f"lump{len(resistors) + 1}"
            resistors.append((nodes[1], inner, wanted[key]))
            nodes[1] = inner
            used.add(key)
        result.append(device._replace(nodes=nodes))
    if unused := sorted(set(wanted) - used):
        raise NetlistError(f"no device takes {', '.join(unused)}")
    return result, resistors


def port_capacitance(ports, capacitors, ground="vss"):
    """Every wiring capacitance that touches each port but the ground, in F."""
    totals = dict.fromkeys((port for port in ports if port != ground), 0.0)
    for a, b, value in capacitors:
        for node in {a, b}:
            if node in totals:
                totals[node] += value
    return totals


def write(path, name, ports, devices, coupling, source, resistors=()):
    counters = collections.Counter()
    lines = [f"* {name}, from Magic's extraction ({source}) by layout/reduce_extracted.py",
             f".subckt {name} {' '.join(ports)}"]
    for device in devices:
        letter = {"mos": "m", "res": "r", "cap": "c"}[kind(device)]
        counters[letter] += 1
        params = " ".join(f"{key}={value:.6g}" for key, value in device.params.items())
        lines.append(f"X{letter}{counters[letter]} {' '.join(device.nodes)} {device.model} {params}")
    for (a, b), value in sorted(coupling.items()):
        counters["w"] += 1
        lines.append(f"Cw{counters['w']} {a} {b} {value:.6g}")
    if resistors:
        lines.append("* series resistance estimated from the drawn cut counts; the extraction has none")
    for a, b, value in resistors:
        counters["s"] += 1
        lines.append(f"Rs{counters['s']} {a} {b} {value:.6g}")
    lines.append(f".ends {name}")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source")
    parser.add_argument("output")
    parser.add_argument("--segments", type=int, default=3, help="pieces kept of each resistor chain")
    parser.add_argument("--ground-below", type=float, default=1e-15,
                        help="coupling capacitors under this go to ground at both ends, F")
    parser.add_argument("--ground", default="vss")
    parser.add_argument("--series", help="the layout script's series-resistance estimate, lumped at its terminals")
    options = parser.parse_args(argv)
    try:
        if options.segments < 1:
            raise NetlistError("--segments must be 1 or more")
        name, ports, devices, capacitors = read(options.source)
        reduced, coupling = reduce(ports, devices, capacitors, options.segments,
                                   options.ground_below, options.ground)
        resistors = []
        if options.series:
            reduced, resistors = lump(ports, reduced, read_series(options.series), options.ground)
        write(options.output, name, ports, reduced, coupling, Path(options.source).name, resistors)
    except NetlistError as problem:
        print(f"reduce_extracted: {problem}", file=sys.stderr)
        return 1
    before = sum(value for _, _, value in capacitors)
    after = sum(coupling.values())
    print(f"{name}: {len(devices)} devices and {len(capacitors)} capacitors to {len(reduced)} and "
          f"{len(coupling)}; {before * 1e15:.1f} fF of wiring, {after * 1e15:.1f} fF counted to ground "
          f"at both ends")
    totals = port_capacitance(ports, capacitors, options.ground)
    print(f"{name}: wiring on each port, " + ", ".join(f"{port} {value * 1e15:.1f} fF" for port, value in totals.items()))
    if resistors:
        print(f"{name}: {len(resistors)} series resistors lumped from {options.series}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
