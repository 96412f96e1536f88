#!/usr/bin/env python3
"""Reduce the bank's resistance network"""

# Magic's resistance extraction leaves several thousand small segments, which made a
# QVCO transient about eleven times slower. Each inner node of a wire (one that is no
# port and no device pin) is removed by the star-mesh transform, which keeps the
# resistance between the remaining nodes exact at DC, and its capacitance is shared
# among its neighbours by conductance (Sheehan, TICER: realizable reduction of
# extracted RC circuits, ICCAD 1999). A node's time constant here is tens of
# femtoseconds, far below the 312 ps period.
#
# Magic gives a bit's MIM array as separate units and its varactor fingers as one
# device with m=N. The kit's models draw one mismatch sample for all of an m and average
# it over mult (MIM) and vm (varactor). Both outputs are simulated (the bank's sign-off
# reads the plain one, the tanks the merged one), so in both each MIM array becomes one
# device with m=N mult=N, which the netlist match reads as N units.
#
# The varactors keep m, because the sign-off's match of an extracted netlist against the
# schematic multiplies by m alone; the bench runner writes them with vm
# (bench::varactorFingers, doc/notes/bank-trim-mismatch.md).

import heapq
import re
import sys
from collections import defaultdict

MAX_DEGREE = 10
SHORT_OHM = 1e-3
KEPT_BARS = 3
SIGNIFICANT = 5


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    text = text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def read(path):
    lines = open(path).read().split("\n")
    start = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt"))
    end = next(i for i, line in enumerate(lines) if line.lower().startswith(".ends"))
    return lines[:start + 1], lines[start + 1:end], lines[end:]


def model_index(fields):
    """Where a device line's kit model stands, after its pins"""
    return next(i for i, field in enumerate(fields) if field.startswith("sky130_"))


def rounded(text):
    """A value with SIGNIFICANT digits, its scale letter kept"""
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        sys.exit(f"bank_reduce: unreadable value {text}")
    return f"{float(match.group(1)):.{SIGNIFICANT}g}{match.group(2)}"


def canonical(body):
    """Name the inner nodes and order the lines alike on every build of the same layout

    Magic's resistance extraction numbers a net's inner nodes (net.t3, net.n17) and orders
    its lines differently on each build, and a few capacitances differ in the sixth digit
    (1.53126 against 1.53127 fF). ngspice numbers nodes in the order they first appear, so
    each build rounded differently and moved the benches' figures in their last digits. Each
    node is coloured by its net and its neighbourhood until the colours stop splitting (the
    Weisfeiler-Lehman refinement); the devices' names, which Magic keeps, anchor it. A
    net's nodes are then numbered from 0, device pins first in the devices' order, then by
    colour, and every value is rounded to SIGNIFICANT digits. Returns the lines and the
    number of nodes that no colour told apart.
    """
    suffix = re.compile(r"(.+)\.([a-z])(\d+)")
    elements = []
    for line in body:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        kind = fields[0][0].upper()
        if kind in "RC":
            elements.append((kind, fields[0], fields[1:3], [rounded(fields[3]), *fields[4:]]))
        elif kind == "X":
            model = model_index(fields)
            elements.append((kind, fields[0], fields[1:model], fields[model:]))
        else:
            sys.exit(f"bank_reduce: unexpected line: {line}")

    # Colour each node by its net, and each element by its kind and value or name
    def group(node):
        match = suffix.fullmatch(node)
        return f"{match.group(1)}.{match.group(2)}" if match else node

    nodes = sorted({node for _, _, pins, _ in elements for node in pins})
    ranks = {name: i for i, name in enumerate(sorted({group(node) for node in nodes}))}
    colour = {node: ranks[group(node)] for node in nodes}
    signatures = [(kind, name if kind == "X" else "", " ".join(rest)) for kind, name, _, rest in elements]
    label = {signature: i for i, signature in enumerate(sorted(set(signatures)))}
    tags = [label[signature] for signature in signatures]
    incident = {node: [] for node in nodes}
    for index, (_, _, pins, _) in enumerate(elements):
        for position, node in enumerate(pins):
            incident[node].append((index, position))

    # Split the colours by each node's elements and their other pins' colours
    # A resistor or capacitor reads alike either way round, a device by its pin order.
    count = len(set(colour.values()))
    while True:
        keys = {}
        for node in nodes:
            seen = []
            for index, position in incident[node]:
                kind, _, pins, _ = elements[index]
                if kind == "X":
                    seen.append((tags[index], position, tuple(colour[pin] for pin in pins)))
                else:
                    seen.append((tags[index], -1, tuple(sorted(colour[pin] for pin in pins))))
            keys[node] = (colour[node], tuple(sorted(seen)))
        order = {key: i for i, key in enumerate(sorted(set(keys.values())))}
        colour = {node: order[keys[node]] for node in nodes}
        if len(order) == count:
            break
        count = len(order)

    # Number each net's nodes, device pins first
    first = {}
    devices = sorted((e for e in elements if e[0] == "X"), key=lambda e: (len(e[1]), e[1]))
    for rank, (_, _, pins, _) in enumerate(devices):
        for position, node in enumerate(pins):
            first.setdefault(node, (rank, position))
    members = defaultdict(list)
    for node in nodes:
        if suffix.fullmatch(node):
            members[group(node)].append(node)
    names = {node: node for node in nodes}
    ties = 0
    for net, found in members.items():
        found.sort(key=lambda node: (first.get(node, (len(devices), 0)), colour[node]))
        told = [(first.get(node), colour[node]) for node in found]
        ties += len(told) - len(set(told))
        for number, node in enumerate(found):
            names[node] = f"{net}{number}"

    # Write the devices in their order, then the resistors and capacitors sorted
    lines = [" ".join([name, *(names[pin] for pin in pins), *rest]) for _, name, pins, rest in devices]
    for kind in "RC":
        texts = sorted(" ".join([*sorted(names[pin] for pin in pins), *rest])
                       for k, _, pins, rest in elements if k == kind)
        lines.extend(f"{kind}{number} {text}" for number, text in enumerate(texts, 1))
    return lines, ties


def main(source, target, merge):
    head, body, tail = read(source)
    body, ties = canonical(body)
    print(f"progress: {ties} inner nodes that no colour told apart")
    ports = head[-1].split()[2:]
    protected = set(ports)
    devices = []
    conductance = defaultdict(dict)
    capacitance = defaultdict(dict)

    # Sort the lines into devices, resistors and capacitors
    for line in body:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        kind = fields[0][0].upper()
        if kind == "R":
            a, b, g = fields[1], fields[2], 1.0 / max(value(fields[3]), SHORT_OHM)
            if a != b:
                conductance[a][b] = conductance[a].get(b, 0.0) + g
                conductance[b][a] = conductance[b].get(a, 0.0) + g
        elif kind == "C":
            a, b, c = fields[1], fields[2], value(fields[3])
            if a != b:
                capacitance[a][b] = capacitance[a].get(b, 0.0) + c
                capacitance[b][a] = capacitance[b].get(a, 0.0) + c
        elif kind == "X":
            devices.append(fields)
        else:
            sys.exit(f"bank_reduce: unexpected line: {line}")

    before = sum(len(n) for n in conductance.values()) // 2

    # Merge each array of MIM units, and the fingers of each transistor if asked
    # A finger's or unit's pins are joined to the first finger's pins on the same net, and each
    # finger's contacts stay in parallel between that node and the wiring. The QVCO
    # transient then runs about 1.6 times as long as on the schematic, against 2.5
    # times with every finger, and the bank's Q at band 0 reads about 3 % higher.
    joined = {}
    merged = {}
    for fields in devices:
        model = model_index(fields)
        pins = fields[1:model]
        params = dict(field.split("=", 1) for field in fields[model + 1:])
        nets = [pin.split(".")[0] for pin in pins]
        if "cap_mim" in fields[model]:
            key = (fields[model], params.get("l"), params.get("w"), tuple(nets))
        elif merge and "fet" in fields[model] and len(pins) == 4:
            key = (fields[model], params.get("l"), params.get("w"), nets[1], frozenset((nets[0], nets[2])), nets[3])
        else:
            merged[len(merged)] = (fields[0], pins, fields[model], params)
            continue
        if key not in merged:
            merged[key] = (fields[0], pins, fields[model], params)
            continue
        name, first, device, total = merged[key]
        firsts = {pin.split(".")[0]: pin for pin in first}
        for pin, net in zip(pins, nets):
            if pin != firsts[net]:
                joined[pin] = firsts[net]
        if "cap_mim" in device:
            units = int(total.get("m", "1")) + int(params.get("m", "1"))
            total["m"] = total["mult"] = str(units)
            continue
        fingers = int(total.get("nf", "1")) + 1
        total["nf"] = str(fingers)
        for area in ("ad", "as", "pd", "ps"):
            if area in total and area in params:
                total[area] = f"{float(total[area]) + float(params[area]):.6g}"

    def rename(node):
        return joined.get(node, node)

    device_lines = []
    for name, pins, model, params in merged.values():
        if "nf" in params:
            params = dict(params)
            params["w"] = f"{float(params['w']) * int(params.pop('nf')):.6g}"

        protected.update(pins)
        device_lines.append(" ".join([name, *pins, model, *(f"{k}={v}" for k, v in params.items())]))

    # Rebuild both tables on the joined names
    # Moving entries in place lost one side of a pair whenever a renamed node's entries
    # were moved twice, and the writer, which reads one side only, dropped up to a quarter of
    # a trim back node's wiring capacitance.
    for table in (conductance, capacitance):
        rebuilt = defaultdict(dict)
        for node, row in table.items():
            for other, amount in row.items():
                a, b = rename(node), rename(other)
                if a != b:
                    rebuilt[a][b] = rebuilt[a].get(b, 0.0) + amount
        table.clear()
        table.update(rebuilt)
    # Remove inner nodes, always one with the fewest neighbours, by name among equals
    # A stale heap entry (a node whose neighbours have changed since) is put back with
    # its count now.
    removed = 0
    heap = [(len(row), node) for node, row in conductance.items() if node not in protected]
    heapq.heapify(heap)
    while heap:
        degree, node = heapq.heappop(heap)
        if node not in conductance:
            continue
        if degree != len(conductance[node]):
            heapq.heappush(heap, (len(conductance[node]), node))
            continue
        if degree > MAX_DEGREE:
            break
        neighbours = conductance.pop(node)
        total = sum(neighbours.values())
        for other in neighbours:
            del conductance[other][node]
        names = sorted(neighbours)
        for i, a in enumerate(names):
            for b in names[i + 1:]:
                g = neighbours[a] * neighbours[b] / total
                conductance[a][b] = conductance[a].get(b, 0.0) + g
                conductance[b][a] = conductance[b].get(a, 0.0) + g
        for other, c in sorted(capacitance.pop(node, {}).items()):
            del capacitance[other][node]
            for a in names:
                if a != other:
                    share = c * neighbours[a] / total
                    capacitance[a][other] = capacitance[a].get(other, 0.0) + share
                    capacitance[other][a] = capacitance[other].get(a, 0.0) + share
        for other in names:
            if other not in protected:
                heapq.heappush(heap, (len(conductance[other]), other))
        removed += 1

    if merge:
        device_lines = merge_bars(device_lines, conductance, capacitance)

    # Write the devices and the reduced network
    out = head[:]
    out.extend(device_lines)
    count = 0
    for a in sorted(conductance):
        for b, g in sorted(conductance[a].items()):
            if a < b:
                count += 1
                out.append(f"R{count} {a} {b} {1.0 / g:.6g}")
    resistors = count
    for a in sorted(capacitance):
        for b, c in sorted(capacitance[a].items()):
            if a < b and c > 0:
                count += 1
                out.append(f"C{count} {a} {b} {c * 1e15:.6g}f")
    out.extend(tail)
    text = "\n".join(out)
    text = text.replace("by scripts/bank_extract.tcl", "by scripts/bank_extract.tcl and scripts/bank_reduce.py", 1)
    open(target, "w").write(text)
    print(f"progress: removed {removed} inner nodes, {before} resistors became {resistors}, "
          f"{count - resistors} capacitors")


def merge_bars(device_lines, conductance, capacitance):
    """Join the inner bars of each resistor chain into one device

    A bias resistor is drawn as bars of res_high_po in series, linked by short metal
    jumpers, and each bar adds two nodes to the tanks' transient. The three bars at each
    end of a chain stay as drawn, because the bars next to a back node set how much of
    the resistor's body capacitance that node sees at 3.2 GHz; the bars between them
    become one device of their summed length. The jumpers (about 34 ohm each) are dropped
    with them, and the removed nodes' capacitance is shared between the two ends of the
    joined device. On the extracted bank at tt and ff every trim bit's step a cell stays
    within 0.3 % of the netlist with every bar, and the largest step within 0.006 fF.
    """
    pins = defaultdict(int)
    bars = {}
    kept = []
    for line in device_lines:
        fields = line.split()
        model = model_index(fields)
        for pin in fields[1:model]:
            pins[pin] += 1
        if "res_high_po" in fields[model] and model == 4:
            bars[fields[0]] = fields
        else:
            kept.append(line)

    # Find the jumpers: two bar pins joined by one resistor and nothing else
    ends = defaultdict(list)
    for name, fields in bars.items():
        ends[fields[1]].append(name)
        ends[fields[2]].append(name)
    jumper = {}
    for node in ends:
        if pins[node] == 1 and len(conductance.get(node, {})) == 1:
            other = next(iter(conductance[node]))
            if other in ends and pins[other] == 1 and len(conductance.get(other, {})) == 1:
                jumper[node] = other

    # Walk each chain from an end that has no jumper
    seen = set()
    chains = []
    for name, fields in bars.items():
        if name in seen:
            continue
        for start in (1, 2):
            if fields[start] not in jumper:
                break
        else:
            continue
        chain = []
        node = fields[start]
        current = name
        while True:
            seen.add(current)
            bar = bars[current]
            entry = node
            exit = bar[2] if bar[1] == node else bar[1]
            chain.append((current, entry, exit))
            if exit not in jumper:
                break
            node = jumper[exit]
            current = ends[node][0]
        chains.append(chain)
    if len(seen) != len(bars):
        sys.exit("bank_reduce: a resistor bar is in no chain")

    lines = list(kept)
    joined = 0
    for chain in chains:
        inner = chain[KEPT_BARS:-KEPT_BARS]
        if len(inner) < 2:
            lines.extend(" ".join(bars[name]) for name, _, _ in chain)
            continue
        first, last = inner[0], inner[-1]
        length = sum(float(dict(f.split("=", 1) for f in bars[name][5:])["l"]) for name, _, _ in inner)
        params = dict(f.split("=", 1) for f in bars[first[0]][5:])
        params["l"] = f"{length:.6g}"
        a, b = first[1], last[2]
        for name, entry, exit in inner:
            for node in (entry, exit):
                if node in (a, b):
                    continue
                for other in conductance.pop(node, {}):
                    conductance[other].pop(node, None)
                for other, c in capacitance.pop(node, {}).items():
                    capacitance[other].pop(node, None)
                    for end in (a, b):
                        if end != other:
                            capacitance[end][other] = capacitance[end].get(other, 0.0) + c / 2
                            capacitance[other][end] = capacitance[other].get(end, 0.0) + c / 2
        lines.extend(" ".join(bars[name]) for name, _, _ in chain[:KEPT_BARS] + chain[-KEPT_BARS:])
        lines.append(" ".join([first[0], a, b, bars[first[0]][3], bars[first[0]][4],
                               *(f"{k}={v}" for k, v in params.items())]))
        joined += len(inner) - 1
    print(f"progress: {len(chains)} resistor chains, {joined} inner bars joined")
    return lines


if __name__ == "__main__":
    arguments = [a for a in sys.argv[1:] if a != "--merge-fingers"]
    if len(arguments) != 2:
        sys.exit("usage: python3 scripts/bank_reduce.py [--merge-fingers] EXTRACTED REDUCED")
    main(arguments[0], arguments[1], "--merge-fingers" in sys.argv[1:])
