"""Flattening of a SPICE netlist far enough to find every npn13G2's terminal nets."""

import re
from pathlib import Path

from .harmonics import MeasurementError

DEVICE = "npn13g2"
LV_MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
GROUND = ("0", "gnd")


def _logical_lines(text):
    lines, control = [], False
    for raw in text.split("\n"):
        line = raw.strip()
        low = line.lower()
        if low.startswith(".control"):
            control = True
        if control:
            control = not low.startswith(".endc")
            continue
        if not line or line[0] == "*":
            continue
        line = re.sub(r"\s\$\s.*$|;.*$", "", line)
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_subcircuits(texts):
    """{name: (ports, [(instance, nodes, model)])} and the top-level instances."""
    circuits, top, inside = {}, [], None
    for text in texts:
        for line in _logical_lines(text):
            words = [word for word in line.split() if "=" not in word and word.lower() != "params:"]
            first = words[0].lower()
            if first == ".subckt":
                inside = words[1].lower()
                circuits[inside] = ([word.lower() for word in words[2:]], [])
            elif first == ".ends":
                inside = None
            elif first[0] == "x":
                entry = (words[0].lower(), [word.lower() for word in words[1:-1]], words[-1].lower())
                (circuits[inside][1] if inside else top).append(entry)
    return circuits, top


def device_instances(texts, top_instance, models):
    """[(device path, model, nets, subcircuit, instance)] for every instance of the given models under the
    named top-level instance, in netlist order; subcircuit is the one that holds the instance line."""
    models = {model.lower() for model in models}
    circuits, top = read_subcircuits(texts)
    chosen = [entry for entry in top if entry[0] == top_instance.lower()]
    if not chosen:
        raise MeasurementError(f"no top-level instance {top_instance}")
    found = []

    def walk(name, nodes, model, parent, prefix, mapping):
        nets = [mapping.get(node, "0" if node in GROUND else f"{prefix}.{node}" if prefix else node) for node in nodes]
        nets = ["0" if net in GROUND else net for net in nets]
        path = f"{prefix}.{name}" if prefix else name
        if model in models:
            found.append((path, model, nets, parent, name))
            return
        if model not in circuits:
            return
        ports, elements = circuits[model]
        if len(ports) != len(nets):
            raise MeasurementError(f"{path}: {len(nets)} nets for the {len(ports)} ports of {model}")
        inner = dict(zip(ports, nets))
        for child, child_nodes, child_model in elements:
            walk(child, child_nodes, child_model, model, path, inner)

    for name, nodes, model in chosen:
        walk(name, nodes, model, None, "", {})
    if not found:
        raise MeasurementError(f"no {' or '.join(sorted(models))} under {top_instance}")
    return found


def device_nets(texts, top_instance, models):
    """[(device path, model, [nets])] for every instance of the given models under the named top-level instance."""
    return [(path, model, nets) for path, model, nets, _, _ in device_instances(texts, top_instance, models)]


def npn_terminals(texts, top_instance):
    """[(device path, collector net, emitter net)] for every npn13G2 under the named top-level instance."""
    return [(path, nets[0], nets[2]) for path, _, nets in device_nets(texts, top_instance, [DEVICE])]


def npn_junctions(texts, top_instance):
    """[(device path, collector net, base net, emitter net)] for every npn13G2 under the named top-level instance."""
    return [(path, *nets[:3]) for path, _, nets in device_nets(texts, top_instance, [DEVICE])]


def lv_mos_terminals(texts, top_instance):
    """[(device path, drain net, gate net, source net)] for every lv MOS under the named top-level instance."""
    return [(path, *nets[:3]) for path, _, nets in device_nets(texts, top_instance, LV_MOS)]


def read_texts(*paths):
    texts = []
    for path in paths:
        try:
            texts.append(Path(path).read_text(errors="replace"))
        except OSError as error:
            raise MeasurementError(f"{path}: {error.strerror}") from None
    return texts
