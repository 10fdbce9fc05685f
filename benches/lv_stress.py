"""Largest terminal voltage of the 1.2 V MOS in a deck, found by flattening the deck's netlist."""

import re
from pathlib import Path

import numpy as np

LV_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
PAIRS = (("g", "s"), ("g", "d"), ("g", "b"), ("d", "s"))

# kit devices that hold no 1.2 V MOS, which the model libraries define behind .lib
KIT_PRIMITIVES = {"sg13_hv_nmos", "sg13_hv_pmos", "npn13g2", "npn13g2l", "npn13g2v", "pnpmpa", "rppd", "rsil",
                  "rhigh", "cap_cmim", "cap_rfcmim", "dantenna", "dpantenna", "sg13_hv_svaricap", "schottky_nbl1",
                  "bondpad"}


class NetlistError(RuntimeError):
    pass


def logical_lines(text):
    """Lines of a SPICE text with continuations joined and comments dropped, in their own case."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[;$]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw.strip()!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def expand(text, folder, seen=()):
    """Logical lines of a deck with its .include files read in place.

    .lib sections (the kit's models) and .control blocks are left out. A missing include fails."""
    lines, control = [], False
    for original in logical_lines(text):
        # paths keep their case, since the run folder may hold capitals
        line = original.lower()
        if line.startswith(".control"):
            control = True
        elif line.startswith(".endc"):
            control = False
        elif control or line.startswith(".lib"):
            continue
        elif line.startswith(".include") or line.startswith(".inc "):
            fields = original.split(None, 1)
            if len(fields) < 2:
                raise NetlistError(f"include without a file: {line!r}")
            path = Path(fields[1].strip().strip("'\""))
            if not path.is_absolute():
                path = Path(folder) / path
            if not path.is_file():
                raise NetlistError(f"included file {path} is missing")
            if path.resolve() in seen:
                continue
            lines += expand(path.read_text(), path.parent, seen + (path.resolve(),))
        else:
            lines.append(line)
    return lines


def split_instance(line):
    """Nodes and subcircuit name of an X line."""
    fields = line.split()
    head = []
    for field in fields[1:]:
        if "=" in field or field == "params:":
            break
        head.append(field)
    if len(head) < 2:
        raise NetlistError(f"instance with no nodes: {line!r}")
    return head[:-1], head[-1]


def subcircuits(lines):
    """Ports and body of every .subckt, and the top-level lines."""
    found, top, current = {}, [], None
    for line in lines:
        fields = line.split()
        if fields[0] == ".subckt":
            if current:
                raise NetlistError(f"nested .subckt {fields[1]} in {current}")
            if len(fields) < 2:
                raise NetlistError(f"unnamed subcircuit: {line!r}")
            current = fields[1]
            ports = [field for field in fields[2:] if "=" not in field and field != "params:"]
            found[current] = (ports, [])
        elif fields[0] == ".ends":
            if not current:
                raise NetlistError(".ends with no .subckt")
            current = None
        elif current:
            found[current][1].append(line)
        else:
            top.append(line)
    if current:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return found, top


def global_net(net, prefix, mapping):
    if net in ("0", "gnd"):
        return "0"
    if net in mapping:
        return mapping[net]
    return f"{prefix}{net}"


def lv_devices(lines):
    """Every 1.2 V MOS reached from the top level, as (instance path, {d, g, s, b: flat net name})."""
    library, top = subcircuits(lines)
    devices = []

    def walk(body, prefix, mapping, stack):
        for line in body:
            if not line.startswith("x"):
                continue
            name = line.split()[0]
            nodes, cell = split_instance(line)
            nets = [global_net(node, prefix, mapping) for node in nodes]
            if cell in LV_DEVICES:
                if len(nets) != 4:
                    raise NetlistError(f"{prefix}{name}: {len(nets)} terminals on {cell}")
                devices.append((prefix + name, dict(zip("dgsb", nets))))
            elif cell in library:
                ports, inner = library[cell]
                if len(ports) != len(nets):
                    raise NetlistError(f"{prefix}{name}: {len(nets)} nodes on {cell} of {len(ports)} ports")
                if cell in stack:
                    raise NetlistError(f"{cell} instantiates itself")
                walk(inner, f"{prefix}{name}.", dict(zip(ports, nets)), stack + (cell,))
            elif cell not in KIT_PRIMITIVES:
                raise NetlistError(f"{prefix}{name}: subcircuit {cell} is not defined")

    walk(top, "", {}, ())
    if not devices:
        raise NetlistError("the deck holds no 1.2 V MOS")
    return devices


def deck_devices(deck, folder):
    return lv_devices(expand(deck, folder))


def nets(devices):
    """Flat nets to save, ground left out."""
    return sorted({net for _, terminals in devices for net in terminals.values()} - {"0"})


def worst_stress(table, devices):
    """Largest |V| across gate-source, gate-drain, gate-bulk and drain-source of any device over the run.

    TABLE maps 'v(net)' to waveforms. Returns (volts, device, pair)."""
    def wave(net):
        if net == "0":
            return 0.0
        key = f"v({net})"
        if key not in table:
            raise NetlistError(f"the run saved no {key}")
        values = np.asarray(table[key], dtype=float)
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise NetlistError(f"{key} holds no finite samples")
        return values

    worst = (-1.0, None, None)
    for name, terminals in devices:
        for first, second in PAIRS:
            value = float(np.max(np.abs(wave(terminals[first]) - wave(terminals[second]))))
            if value > worst[0]:
                worst = (value, name, first + second)
    return worst
