"""Flattens the PA netlist far enough to name every MOS terminal node."""

import re
from dataclasses import dataclass

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")


@dataclass(frozen=True)
class Mos:
    name: str
    drain: str
    gate: str
    source: str
    model: str = "sg13_hv_nmos"

    @property
    def current(self):
        """ngspice vector of the drain current of the kit device inside this instance."""
        return f"@n.{self.name}.n{self.model}[ids]"


def read_subcircuits(text):
    cells = {}
    current = None
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = (words[1].lower(), ports, [])
        elif keyword == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            cells[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append([word.lower() for word in words if "=" not in word])
    if current is not None:
        raise ValueError(f"subcircuit {current[0]} has no .ends")
    return cells


def _node(prefix, node, ports):
    if node == "0":
        return "0"
    if node in ports:
        return ports[node]
    return f"{prefix}.{node}"


def mos_devices(cells, top, instance, top_nodes):
    """Every MOS below `instance` of subcircuit `top`, with flattened node names."""
    if top not in cells:
        raise ValueError(f"subcircuit {top} not found")
    port_names, lines = cells[top]
    if len(port_names) != len(top_nodes):
        raise ValueError(f"{top} has {len(port_names)} ports, {len(top_nodes)} given")
    ports = dict(zip(port_names, top_nodes))
    found = []
    for words in lines:
        if not words[0].startswith("x"):
            continue
        model = words[-1]
        nodes = [_node(instance, node, ports) for node in words[1:-1]]
        name = f"{instance}.{words[0]}"
        if model in MOS_MODELS:
            if len(nodes) != 4:
                raise ValueError(f"{name}: a MOS needs four nodes")
            found.append(Mos(name, nodes[0], nodes[1], nodes[2], model))
        elif model in cells:
            found.extend(mos_devices(cells, model, name, nodes))
    return found


def pa_devices(netlist_text, instance="xpa", nodes=("rfin", "rfout", "vdd", "0")):
    cells = read_subcircuits(netlist_text)
    devices = mos_devices(cells, "huerta_pa", instance, list(nodes))
    if not devices:
        raise ValueError("no MOS device found in huerta_pa")
    return devices


def voltage(node):
    return "0" if node == "0" else f"v({node})"


def saved_nodes(devices):
    names = set()
    for device in devices:
        names.update((device.drain, device.gate, device.source))
    names.discard("0")
    return sorted(names)


def reversed_mos(device):
    return Mos(device.name, device.source, device.gate, device.drain, device.model)


def grounded(devices):
    """Devices with one diffusion on ground, turned so that it is their source.

    Magic names a finger's diffusions in either order, so drain and source are not read from the
    netlist's order here.
    """
    found = []
    for device in devices:
        if device.source == "0" and device.drain != "0":
            found.append(device)
        elif device.drain == "0" and device.source != "0":
            found.append(reversed_mos(device))
    return found


def power_stack(devices, cell):
    """Input devices and cascodes of one power cell, found by their nets, not their names.

    An input device has one diffusion on ground and the other on a mid node, and a cascode has
    one diffusion on a mid node. Both come back turned so that the mid node is the input's drain
    and the cascode's source. Devices with every diffusion on ground (shorted dummies) are neither.
    """
    inside = cell_devices(devices, cell)
    inputs = grounded(inside)
    mid_nodes = {device.drain for device in inputs}
    cascodes = []
    for device in inside:
        if "0" in (device.drain, device.source):
            continue
        if device.source in mid_nodes and device.drain not in mid_nodes:
            cascodes.append(device)
        elif device.drain in mid_nodes and device.source not in mid_nodes:
            cascodes.append(reversed_mos(device))
    sources = {device.source for device in cascodes}
    stray = [device.name for device in inputs if device.drain not in sources]
    if stray:
        raise ValueError(f"{cell}: {' '.join(stray)} drive no cascode")
    if not inputs or len(inputs) != len(cascodes):
        raise ValueError(f"{cell}: found {len(inputs)} input devices and {len(cascodes)} cascodes")
    return inputs, cascodes


def cell_devices(devices, cell):
    found = [device for device in devices if device.name.startswith(cell + ".")]
    if not found:
        raise ValueError(f"no MOS device found in {cell}")
    return found
