"""Small `.noise` decks of the devices that drive a node, held at a transient's bias point."""

import re
from dataclasses import dataclass

from .rj import RjError

KIT_PREFIX = "sky130_fd_pr__"


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nodes: tuple
    parameters: str

    @property
    def channel(self):
        # a transistor's drain and source, a resistor's two ends, and no path through a capacitor
        if "fet" in self.model:
            return (self.nodes[0], self.nodes[2])
        if "cap" in self.model:
            return ()
        return (self.nodes[0], self.nodes[1])

    @property
    def gate(self):
        return self.nodes[1] if "fet" in self.model else None


def _joined(text):
    return re.sub(r"\n\+", " ", text).lower().splitlines()


def subcircuits(text):
    """Ports and body lines of every .subckt in a netlist, by name."""
    found, current = {}, None
    for line in _joined(text):
        body = line.split(";")[0].strip()
        if not body or body.startswith("*"):
            continue
        tokens = body.split()
        if tokens[0] == ".subckt":
            current = tokens[1]
            found[current] = ([t for t in tokens[2:] if "=" not in t], [])
        elif tokens[0] == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(body)
    return found


def _instance(body):
    tokens = body.split()
    plain = [t for t in tokens[1:] if "=" not in t]
    parameters = " ".join(t for t in tokens[1:] if "=" in t)
    return tokens[0], plain[:-1], plain[-1], parameters


def flatten(lines, cells, prefix="", mapping=None, depth=0):
    """Kit devices of instance lines, with nodes named as ngspice names them."""
    if depth > 8:
        raise RjError("subcircuits nest deeper than 8 levels")
    mapping = mapping or {}
    devices = []

    def net(name):
        if name in mapping:
            return mapping[name]
        return f"{prefix}{name}" if prefix else name

    for line in lines:
        body = line.split(";")[0].strip().lower()
        if not body or body.startswith("*"):
            continue
        kind = body[0]
        if kind != "x":
            # capacitors are noiseless, and sources belong to the bench
            if kind == "r":
                tokens = body.split()
                devices.append(Device(f"{prefix}{tokens[0]}", "resistor", (net(tokens[1]), net(tokens[2])),
                                      " ".join(tokens[3:])))
            continue
        name, nodes, model, parameters = _instance(body)
        if model in cells:
            ports, inner = cells[model]
            if len(ports) != len(nodes):
                raise RjError(f"{prefix}{name}: {len(nodes)} nodes against {len(ports)} ports of {model}")
            inner_map = {port: net(node) for port, node in zip(ports, nodes)}
            devices += flatten(inner, cells, f"{prefix}{name}.", inner_map, depth + 1)
        elif model.startswith(KIT_PREFIX):
            devices.append(Device(f"{prefix}{name}", model, tuple(net(n) for n in nodes), parameters))
        else:
            raise RjError(f"{prefix}{name}: subcircuit {model} is not in the netlist")
    return devices


def stack(devices, node, stops, limit=96):
    """Devices that drive `node`, and the nodes left free in their deck.

    The stack takes every device whose channel joins `node` to a stop (rails,
    held and timing nodes) through free nodes, and every free gate's own
    generator in the same way, so a bias node's noise and its decoupling reach
    the node. Capacitors on free nodes come with them.
    """
    chosen, free, frontier = [], [], [node]
    seen = {node}

    def release(other):
        if other is not None and other not in seen and other not in stops:
            seen.add(other)
            free.append(other)
            frontier.append(other)

    while frontier:
        current = frontier.pop()
        for device in devices:
            if current in device.channel and device not in chosen:
                chosen.append(device)
                for other in device.channel:
                    release(other)
                release(device.gate)
        if len(chosen) > limit:
            raise RjError(f"{node}: more than {limit} devices in its stack")
    if not chosen:
        raise RjError(f"{node}: no device drives it")
    chosen += [d for d in devices if "cap" in d.model and set(d.nodes) & set(free) and d not in chosen]
    return chosen, free


def label(name):
    return re.sub(r"[^a-z0-9_]", "_", name.lower())


def deck(title, header, stacks, voltages, start=1e4, stop=1e10, points=10):
    """A deck that reads the drain current noise of each stack into its held node.

    `stacks` maps a label to (node, devices, free nodes); `voltages` maps each
    label to {node: volts} at its bias point. Each stack sits in its own nets,
    every node but the free ones on its own source, and its held node's current
    is read through a unit transimpedance, so the output noise is in A/sqrt(Hz).
    Returns the deck and the listing file of each label.
    """
    lines = [title, header.rstrip(), "vinput input 0 dc 0 ac 1", "rinput input 0 1k"]
    control, files = [], {}
    for k, (key, (node, devices, free)) in enumerate(stacks.items()):
        held = voltages[key]
        tag = f"s{k}"
        names = {}
        for device in devices:
            for n in device.nodes:
                if n in names:
                    continue
                names[n] = f"{tag}_{label(n)}"
                if n == node:
                    continue
                if n not in free:
                    if n not in held:
                        raise RjError(f"{key}: no bias voltage for {n}")
                    lines.append(f"v{tag}_{label(n)} {names[n]} 0 dc {held[n]:.6f}")
        if node not in held:
            raise RjError(f"{key}: no bias voltage for {node}")
        lines.append(f"vhold_{tag} {names[node]} 0 dc {held[node]:.6f}")
        lines.append(f"hread_{tag} out_{tag} 0 vhold_{tag} 1")
        for device in devices:
            nodes = " ".join(names[n] for n in device.nodes)
            if device.model == "resistor":
                lines.append(f"r{tag}_{label(device.name)} {nodes} {device.parameters}")
            else:
                lines.append(f"x{tag}_{label(device.name)} {nodes} {device.model} {device.parameters}")
        files[key] = f"noise_{tag}.txt"
        control += [f"noise v(out_{tag}) vinput dec {points} {start:g} {stop:g}",
                    f"setplot noise{2 * k + 1}",
                    f"wrdata {files[key]} onoise_spectrum"]
    lines += [".control"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n", files
