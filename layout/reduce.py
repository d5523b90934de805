#!/usr/bin/env python3
# Extracted netlist reduction for the modulator's transients

import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import spicerun  # noqa: E402

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
RESISTOR_MODELS = {"rppd", "rhigh"}
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnumkgt])?", text.strip().lower())
    if not match:
        raise ValueError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALES.get(match.group(2) or "", 1.0)


class Element:
    def __init__(self, fields):
        self.name = fields[0]
        nodes = [token for token in fields[1:] if "=" not in token]
        self.params = dict(token.split("=", 1) for token in fields[1:] if "=" in token)
        if self.name[0] in "Xx":
            self.model, self.nodes = nodes[-1], nodes[:-1]
        else:
            self.model, self.nodes = self.name[0].upper(), nodes[:2]
            self.value = number(nodes[2])

    def line(self):
        if self.model in ("C", "R"):
            return f"{self.name} {self.nodes[0]} {self.nodes[1]} {self.value:.6g}"
        params = " ".join(f"{key}={value}" for key, value in self.params.items())
        return f"{self.name} {' '.join(self.nodes)} {self.model} {params}"


def read(path):
    """Subcircuits of a netlist as name, ports and elements."""
    cells, current = [], None
    for line in spicerun.logical_lines(path):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = (fields[1], fields[2:], [])
        elif keyword == ".ends":
            cells.append(current)
            current = None
        elif current is not None:
            current[2].append(Element(fields))
        elif not keyword.startswith("."):
            raise ValueError(f"element outside a subcircuit: {line}")
    return cells


def drop_dummies(elements):
    """Drop devices whose terminals all sit on one net, which LVS drops too."""
    kept = [element for element in elements
            if element.model in ("C", "R") or len(set(element.nodes)) > 1]
    return kept, len(elements) - len(kept)


def merge_parallel_mos(elements):
    """Join MOS fingers that share gate, bulk and both channel ends into one device of their width."""
    groups, others = defaultdict(list), []
    for element in elements:
        if element.model in MOS_MODELS:
            drain, gate, source, bulk = element.nodes
            key = (element.model, element.params["l"], gate, bulk, frozenset((drain, source)))
            groups[key].append(element)
        else:
            others.append(element)
    merged = []
    for members in groups.values():
        first = members[0]
        if len(members) > 1:
            for key in ("w", "ad", "as", "pd", "ps"):
                total = sum(number(member.params[key]) for member in members)
                first.params[key] = f"{total:.6g}"
            first.params["ng"] = str(sum(int(member.params.get("ng", "1")) for member in members))
        merged.append(first)
    return others + merged, len(elements) - len(others) - len(merged)


def merge_series_resistors(elements, ports):
    """Join resistor segments through inner nodes that no other device touches.

    The capacitance on a joined node moves half to each end of the pair.
    """
    joined = 0
    while True:
        terminals = defaultdict(list)
        for element in elements:
            for node in element.nodes[:2] if element.model in ("C", "R") else element.nodes:
                terminals[node].append(element)
        pair = None
        for node, touching in terminals.items():
            if node in ports:
                continue
            devices = [element for element in touching if element.model not in ("C", "R")]
            if len(devices) != 2 or any(device.model not in RESISTOR_MODELS for device in devices):
                continue
            first, second = devices
            if first is second or node not in first.nodes[:2] or node not in second.nodes[:2]:
                continue
            if (first.model, first.params["w"], first.params.get("b"), first.nodes[2]) != \
                    (second.model, second.params["w"], second.params.get("b"), second.nodes[2]):
                continue
            pair = node, first, second, touching
            break
        if pair is None:
            return elements, joined
        node, first, second, touching = pair
        far = [end for end in second.nodes[:2] if end != node][0]
        near = [end for end in first.nodes[:2] if end != node][0]
        first.nodes[first.nodes.index(node)] = far
        first.params["l"] = f"{number(first.params['l']) + number(second.params['l']):.6g}"
        removed = {id(second)}
        added = []
        for element in touching:
            if element.model == "R":
                removed.add(id(element))
            elif element.model == "C":
                removed.add(id(element))
                other = element.nodes[1] if element.nodes[0] == node else element.nodes[0]
                for end in (near, far):
                    if end != other:
                        half = Element([f"{element.name}_{end}", end, other, f"{element.value / 2:.6g}"])
                        added.append(half)
        elements = [element for element in elements if id(element) not in removed] + added
        joined += 1


def merge_parallel_capacitors(elements):
    """Sum the wiring capacitors between each pair of nets."""
    totals, order, others = {}, [], []
    for element in elements:
        if element.model != "C":
            others.append(element)
            continue
        if element.nodes[0] == element.nodes[1]:
            continue
        key = frozenset(element.nodes)
        if key not in totals:
            totals[key] = element
            order.append(key)
        else:
            totals[key].value += element.value
    capacitors = []
    for index, key in enumerate(order):
        element = totals[key]
        element.name = f"Cw{index}"
        capacitors.append(element)
    return others + capacitors


def total_capacitance(elements):
    return sum(element.value for element in elements if element.model == "C")


def main(source, target):
    out = []
    for name, ports, elements in read(source):
        before = total_capacitance(elements)
        count = len([element for element in elements if element.model not in ("C", "R")])
        elements, dummies = drop_dummies(elements)
        elements, fingers = merge_parallel_mos(elements)
        elements, segments = merge_series_resistors(elements, set(ports))
        elements = merge_parallel_capacitors(elements)
        after = total_capacitance(elements)
        devices = len([element for element in elements if element.model not in ("C", "R")])
        print(f"reduce: {name}: {count} devices to {devices} ({dummies} dummies dropped, {fingers} fingers and "
              f"{segments} resistor segments joined), wiring {before * 1e15:.1f} fF to {after * 1e15:.1f} fF")
        out.append(f".subckt {name} {' '.join(ports)}")
        out += [element.line() for element in elements]
        out.append(f".ends {name}")
    with open(target, "w") as handle:
        handle.write("* Written by layout/reduce.py from " + source + "\n" + "\n".join(out) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: reduce.py EXTRACTED REDUCED")
    main(sys.argv[1], sys.argv[2])
