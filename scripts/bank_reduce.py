#!/usr/bin/env python3
"""Reduce the bank's resistance network"""

# Magic's resistance extraction leaves several thousand small segments, which made a
# QVCO transient about eleven times slower. Each inner node of a wire (one that is no
# port and no device pin) is removed by the star-mesh transform, which keeps the
# resistance between the remaining nodes exact at DC, and its capacitance is shared
# among its neighbours by conductance (Sheehan, TICER: realizable reduction of
# extracted RC circuits, ICCAD 1999). A node's time constant here is tens of
# femtoseconds, far below the 312 ps period.

import sys
from collections import defaultdict

MAX_DEGREE = 10
SHORT_OHM = 1e-3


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


def main(source, target, merge):
    head, body, tail = read(source)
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

    # Merge the fingers of each transistor into one device, if asked
    # A finger's pins are joined to the first finger's pins on the same net, and each
    # finger's contacts stay in parallel between that node and the wiring. The QVCO
    # transient then runs about 1.6 times as long as on the schematic, against 2.5
    # times with every finger, and the bank's Q at band 0 reads about 3 % higher.
    joined = {}
    merged = {}
    for fields in devices:
        model = next(i for i, field in enumerate(fields) if field.startswith("sky130_"))
        pins = fields[1:model]
        params = dict(field.split("=", 1) for field in fields[model + 1:])
        if not merge or "fet" not in fields[model] or len(pins) != 4:
            merged[len(merged)] = (fields[0], pins, fields[model], params)
            continue
        nets = [pin.split(".")[0] for pin in pins]
        key = (fields[model], params.get("l"), params.get("w"), nets[1], frozenset((nets[0], nets[2])), nets[3])
        if key not in merged:
            merged[key] = (fields[0], pins, fields[model], params)
            continue
        name, first, device, total = merged[key]
        firsts = {pin.split(".")[0]: pin for pin in first}
        for pin, net in zip(pins, nets):
            if pin != firsts[net]:
                joined[pin] = firsts[net]
        fingers = int(total.get("nf", "1")) + 1
        total["nf"] = str(fingers)
        for area in ("ad", "as", "pd", "ps"):
            if area in total and area in params:
                total[area] = f"{float(total[area]) + float(params[area]):.6g}"
    device_lines = []
    for name, pins, model, params in merged.values():
        if "nf" in params:
            params = dict(params)
            params["w"] = f"{float(params['w']) * int(params.pop('nf')):.6g}"
        protected.update(pins)
        device_lines.append(" ".join([name, *pins, model, *(f"{k}={v}" for k, v in params.items())]))

    def rename(node):
        return joined.get(node, node)

    for table in (conductance, capacitance):
        for node in list(table):
            for other, amount in list(table[node].items()):
                a, b = rename(node), rename(other)
                del table[node][other]
                if a != b:
                    table[a][b] = table[a].get(b, 0.0) + amount
            if not table[node]:
                del table[node]
    # Remove inner nodes, fewest neighbours first
    removed = 0
    while True:
        inner = [n for n in conductance if n not in protected and len(conductance[n]) <= MAX_DEGREE]
        if not inner:
            break
        inner.sort(key=lambda n: len(conductance[n]))
        progress = False
        for node in inner:
            if node not in conductance or len(conductance[node]) > MAX_DEGREE:
                continue
            neighbours = conductance.pop(node)
            total = sum(neighbours.values())
            for other in neighbours:
                del conductance[other][node]
            names = list(neighbours)
            for i, a in enumerate(names):
                for b in names[i + 1:]:
                    g = neighbours[a] * neighbours[b] / total
                    conductance[a][b] = conductance[a].get(b, 0.0) + g
                    conductance[b][a] = conductance[b].get(a, 0.0) + g
            for other, c in capacitance.pop(node, {}).items():
                del capacitance[other][node]
                for a in names:
                    if a != other:
                        share = c * neighbours[a] / total
                        capacitance[a][other] = capacitance[a].get(other, 0.0) + share
                        capacitance[other][a] = capacitance[other].get(a, 0.0) + share
            removed += 1
            progress = True
        if not progress:
            break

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


if __name__ == "__main__":
    arguments = [a for a in sys.argv[1:] if a != "--merge-fingers"]
    if len(arguments) != 2:
        sys.exit("usage: python3 scripts/bank_reduce.py [--merge-fingers] EXTRACTED REDUCED")
    main(arguments[0], arguments[1], "--merge-fingers" in sys.argv[1:])
