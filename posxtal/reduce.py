"""Reduces the extracted core for the long transients without changing its circuit.

Magic gives every unit device and every resistor segment its own instance, which makes a forced
sine run on the extracted core twice as slow as on the schematic. We merge identical parallel
transistors into one instance with m, join each chain of resistor segments into one resistor of
the summed length, move the capacitance of the nodes removed to the chain's ends, half to each,
fold the floating nets of the resistor bodies into their neighbours' capacitance to ground, and add
up parallel capacitors."""

import argparse
import collections
import re
import sys
from pathlib import Path

TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTORS = ("rhigh", "rppd")
JUNCTIONS = ("ad", "as", "pd", "ps")
NUMBER = re.compile(r"^([-+]?[\d.]+(?:e[-+]?\d+)?)([a-z]*)$", re.I)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def value(text):
    match = NUMBER.match(text)
    if not match or match[2].lower() not in SCALE:
        raise ValueError(f"not a SPICE number: {text}")
    return float(match[1]) * SCALE[match[2].lower()]


class Element:
    def __init__(self, line):
        fields = line.split()
        self.name = fields[0]
        self.parameters = {}
        positional = []
        for field in fields[1:]:
            if "=" in field:
                key, text = field.split("=", 1)
                self.parameters[key.lower()] = text
            else:
                positional.append(field)
        if self.name[0] in "Xx":
            self.model = positional[-1]
            self.nodes = positional[:-1]
        else:
            self.model = None
            self.nodes = positional[:2]
            self.value = value(positional[2])

    def line(self):
        if self.model is None:
            return f"{self.name} {' '.join(self.nodes)} {self.value:.6g}"
        fields = " ".join(f"{key}={text}" for key, text in self.parameters.items())
        return f"{self.name} {' '.join(self.nodes)} {self.model} {fields}"


def read(path):
    """Header line, ports and elements of the one flat subcircuit in a netlist."""
    lines, ports, elements = Path(path).read_text().splitlines(), None, []
    for line in lines:
        if line.startswith("+"):
            raise ValueError(f"{path}: continuation lines are not expected in Magic's netlist")
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            if ports is not None:
                raise ValueError(f"{path}: more than one subcircuit")
            name, ports = words[1], words[2:]
        elif words[0].lower() == ".ends":
            continue
        elif words[0][0] in "XxCcRr":
            elements.append(Element(line))
        else:
            raise ValueError(f"{path}: unexpected line: {line}")
    if ports is None:
        raise ValueError(f"{path}: no subcircuit")
    return name, ports, elements


def elements_at_nodes(elements):
    """Each node with the elements that touch it."""
    touching = collections.defaultdict(list)
    for element in elements:
        for node in set(element.nodes):
            touching[node].append(element)
    return touching


def join_resistor_chains(ports, elements):
    """Joins resistor segments in series through nodes that nothing else uses but capacitors and
    Magic's floating-node resistors. A capacitor on a node removed goes half to each end of its
    chain, and one between two nodes of the same chain lands partly across the joined resistor's
    own ends or on a single net, where it is left out."""
    touching = elements_at_nodes(elements)

    def inner(node):
        if node in ports or node == "0":
            return False
        around = touching[node]
        resistors = [e for e in around if e.model in RESISTORS and node in e.nodes[:2] and e.nodes[0] != e.nodes[1]]
        others = [e for e in around if e not in resistors and e.name[0] not in "Cc"
                  and not e.name.lower().startswith("rfloat")]
        if len(resistors) != 2 or others:
            return False
        first, second = resistors
        same = (first.model, first.parameters.get("w"), first.nodes[2]) == (second.model, second.parameters.get("w"), second.nodes[2])
        plain = all(e.parameters.get("b", "0") == "0" and e.parameters.get("m", "1") == "1" for e in resistors)
        return same and plain

    removed = {node for node in touching if inner(node)}
    ends, seen, joined = {}, set(), []
    for element in elements:
        if element.model not in RESISTORS or id(element) in seen:
            continue
        if any(node in removed for node in element.nodes[:2]):
            continue
        seen.add(id(element))
        joined.append(element)

    # walk each chain from a segment with an end on a kept node
    for element in list(elements):
        if element.model not in RESISTORS or id(element) in seen:
            continue
        start = next((n for n in element.nodes[:2] if n not in removed), None)
        if start is None:
            continue
        chain, node, segment, length = [], start, element, 0.0
        while True:
            seen.add(id(segment))
            length += value(segment.parameters["l"])
            node = segment.nodes[1] if segment.nodes[0] == node else segment.nodes[0]
            if node not in removed:
                break
            chain.append(node)
            segment = next(e for e in touching[node] if e.model in RESISTORS and node in e.nodes[:2] and e is not segment)
        for inner_node in chain:
            ends[inner_node] = (start, node)
        element.nodes = [start, node, element.nodes[2]]
        element.parameters["l"] = f"{length * 1e6:.6g}u"
        joined.append(element)
    if any(element.model in RESISTORS and id(element) not in seen for element in elements):
        raise RuntimeError("a ring of resistor segments with no node kept")

    kept = []
    for element in elements:
        if element.model in RESISTORS:
            continue
        if element.name.lower().startswith("rfloat") and element.nodes[0] in removed:
            continue
        if element.name[0] in "Cc" and any(node in removed for node in element.nodes):
            shares = [[(node, 1.0)] if node not in removed else [(ends[node][0], 0.5), (ends[node][1], 0.5)]
                      for node in element.nodes]
            for index, ((first, a), (second, b)) in enumerate((x, y) for x in shares[0] for y in shares[1]):
                kept.append(capacitor(f"{element.name}_{index}", first, second, element.value * a * b))
            continue
        kept.append(element)
    return kept + joined


def capacitor(name, first, second, farads):
    return Element(f"{name} {first} {second} {farads:.6g}")


def merge_transistors(elements):
    """One instance with m for each set of identical transistors on the same nets, junction
    areas and perimeters averaged, and devices with all four terminals on one net left out."""
    groups, order, rest = collections.defaultdict(list), [], []
    for element in elements:
        if element.model not in TRANSISTORS:
            rest.append(element)
            continue
        drain, gate, source, bulk = element.nodes
        if drain == gate == source == bulk:
            continue
        swapped = source < drain
        if swapped:
            drain, source = source, drain
        others = tuple(sorted((k, v) for k, v in element.parameters.items() if k not in JUNCTIONS and k != "m"))
        key = (element.model, drain, gate, source, bulk, others)
        if key not in groups:
            order.append(key)
        groups[key].append((element, swapped))
    merged = []
    for key in order:
        members = groups[key]
        model, drain, gate, source, bulk, others = key
        count = sum(int(value(element.parameters.get("m", "1"))) for element, _ in members)
        totals = dict.fromkeys(JUNCTIONS, 0.0)
        for element, swapped in members:
            for name in JUNCTIONS:
                own = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[name] if swapped else name
                totals[name] += value(element.parameters.get(own, "0")) * int(value(element.parameters.get("m", "1")))
        first = members[0][0]
        first.nodes = [drain, gate, source, bulk]
        first.parameters = dict(others)
        for name in JUNCTIONS:
            unit = 1e12 if name[0] == "a" else 1e6
            first.parameters[name] = f"{totals[name] / count * unit:.6g}{'p' if name[0] == 'a' else 'u'}"
        first.parameters["m"] = str(count)
        merged.append(first)
    return merged + rest


def fold_floating_nets(ports, elements, ground="VSS"):
    """Removes nets that nothing but capacitors and Magic's floating-node resistors touch, such as
    the body of each resistor segment. Such a net sits on its capacitance to the substrate, so a
    capacitor from it to a kept net goes from that net to ground instead, and those between
    floating nets or to ground are left out."""
    touching = elements_at_nodes(elements)
    floating = {node for node, around in touching.items()
                if node not in ports and node not in (ground, "0")
                and all(e.name[0] in "Cc" or e.name.lower().startswith("rfloat") for e in around)}
    kept = []
    for element in elements:
        inside = [node for node in element.nodes if node in floating]
        if not inside:
            kept.append(element)
            continue
        if element.name[0] not in "Cc":
            continue
        outside = [node for node in element.nodes if node not in floating and node not in (ground, "0")]
        if len(outside) == 1:
            kept.append(capacitor(element.name, outside[0], ground, element.value))
    return kept


def merge_capacitors(elements):
    """Parallel capacitors added into one, and capacitors between a net and itself left out."""
    totals, order, rest = collections.defaultdict(float), [], []
    for element in elements:
        if element.model is None and element.name[0] in "Cc":
            first, second = sorted(element.nodes)
            if first == second:
                continue
            if (first, second) not in totals:
                order.append((first, second))
            totals[(first, second)] += element.value
        else:
            rest.append(element)
    return rest + [capacitor(f"Cr{index}", *pair, totals[pair]) for index, pair in enumerate(order)]


def reduce(name, ports, elements):
    elements = join_resistor_chains(ports, elements)
    elements = fold_floating_nets(ports, elements)
    elements = merge_transistors(elements)
    elements = merge_capacitors(elements)
    return elements


def total_capacitance(elements):
    return sum(e.value for e in elements if e.model is None and e.name[0] in "Cc" and e.nodes[0] != e.nodes[1])


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("extracted")
    parser.add_argument("reduced")
    arguments = parser.parse_args(argv)
    name, ports, elements = read(arguments.extracted)
    before = total_capacitance(elements)
    reduced = reduce(name, ports, elements)
    after = total_capacitance(reduced)
    on_kept = total_capacitance(fold_floating_nets(ports, elements))
    if after < 0.99 * on_kept:
        raise RuntimeError(f"only {after:.4g} F of the extraction's {on_kept:.4g} F on kept nets is kept")
    lines = [f"* {name}, Magic's extraction reduced by posxtal.reduce (generated, do not edit)",
             f".subckt {name} {' '.join(ports)}", *[element.line() for element in reduced], f".ends {name}", ""]
    Path(arguments.reduced).write_text("\n".join(lines))
    print(f"{name}: {len(elements)} elements reduced to {len(reduced)}, {after * 1e15:.1f} of {on_kept * 1e15:.1f} fF on kept "
          f"nets kept, {(before - on_kept) * 1e15:.1f} fF on floating nets left out")
    return 0


if __name__ == "__main__":
    sys.exit(main())
