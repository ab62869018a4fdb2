"""Series resistance and inductance of drawn RF returns, put into extracted netlists.

The sign-off netlists carry wiring capacitance only. For the record run of the returns,
each path's estimated R and L is inserted where that path's current flows: a device's
terminal is moved onto a new node that reaches the old one through R in series with L.
Extracted device names are generic, so every place is found by connectivity.
"""

import re

TERMINALS = {
    "npn13g2": ("c", "b", "e", "s"),
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "rppd": ("p", "n", "bn"),
    "rsil": ("p", "n", "bn"),
    "cap_cmim": ("p", "n"),
    "isolbox": ("p", "n", "sub"),
}
RESISTORS = ("rppd", "rsil")


class NetlistError(Exception):
    pass


class Device:
    def __init__(self, index, tokens):
        self.index = index
        self.name = tokens[0]
        fields = [token for token in tokens[1:] if "=" not in token]
        self.params = {key.lower(): value for key, value in
                       (token.split("=", 1) for token in tokens[1:] if "=" in token)}
        if not fields:
            raise NetlistError(f"{self.name}: no model")
        self.model = fields[-1].lower()
        self.nodes = fields[:-1]

    def terminal(self, name):
        return TERMINALS[self.model].index(name)

    def width_um(self):
        value = self.params.get("w", "")
        match = re.fullmatch(r"([0-9.]+)u", value)
        if not match:
            raise NetlistError(f"{self.name}: width {value!r} is not in um")
        return float(match.group(1))


class Subcircuit:
    """One .subckt of a flat netlist, with its element lines kept in order."""

    def __init__(self, text, name):
        self.lines = text.splitlines()
        self.name = name
        start = [i for i, line in enumerate(self.lines)
                 if line.lower().split()[:2] == [".subckt", name.lower()]]
        if len(start) != 1:
            raise NetlistError(f"no single .subckt {name}")
        self.start = start[0]
        end = [i for i in range(self.start, len(self.lines)) if self.lines[i].lower().startswith(".ends")]
        if not end:
            raise NetlistError(f".subckt {name} has no .ends")
        self.end = end[0]
        if any(line.startswith("+") for line in self.lines[self.start:self.end]):
            raise NetlistError(f".subckt {name} has continuation lines, which this reader does not join")
        self.ports = self.lines[self.start].split()[2:]
        self.devices = []
        for i in range(self.start + 1, self.end):
            tokens = self.lines[i].split()
            if tokens and tokens[0][0] in "xX":
                device = Device(i, tokens)
                if device.model in TERMINALS:
                    self.devices.append(device)
        self.added = 0

    def text(self):
        return "\n".join(self.lines) + "\n"

    def insert(self, device, terminal, label, ohm, henry):
        """Move DEVICE's TERMINAL onto a new node reached through OHM and HENRY."""
        if ohm <= 0 or henry < 0:
            raise NetlistError(f"{label}: R must be positive and L not negative")
        position = device.terminal(terminal)
        old = device.nodes[position]
        self.added += 1
        new = f"{label}_{self.added}"
        tokens = self.lines[device.index].split()
        tokens[1 + position] = new
        device.nodes[position] = new
        self.lines[device.index] = " ".join(tokens)
        self.lines[self.end:self.end] = [
            f"rret_{label}_{self.added} {new} {new}_l {ohm:.6g}",
            f"lret_{label}_{self.added} {new}_l {old} {henry:.6g}",
        ]
        self.end += 2
        return old


def _sole(found, what):
    if len(found) != 1:
        raise NetlistError(f"{what}: found {len(found)} places, not one")
    return found[0]


def gain_emitters(subckt, ohm, henry, ground="vss"):
    """The gain stage's main emitters to vss: through the degeneration resistor's vss end
    where there is one, else at the emitters themselves."""
    main = [d for d in subckt.devices if d.model == "npn13g2" and int(d.params.get("nx", "1")) > 1]
    if not main:
        raise NetlistError("gain stage: no main npn13G2 (nx above 1)")
    emitters = {d.nodes[d.terminal("e")] for d in main}
    emitter = _sole(sorted(emitters), "gain stage emitter nets")
    if emitter == ground:
        for device in main:
            subckt.insert(device, "e", "gain_emitter", ohm * len(main), henry * len(main))
        return
    degeneration = [d for d in subckt.devices if d.model in RESISTORS
                    and {d.nodes[0], d.nodes[1]} == {emitter, ground}]
    if not degeneration:
        raise NetlistError(f"gain stage: no resistor from {emitter} to {ground}")
    # parallel resistors share the path, so each takes its share scaled up
    for device in degeneration:
        end = "p" if device.nodes[0] == ground else "n"
        subckt.insert(device, end, "gain_emitter", ohm * len(degeneration), henry * len(degeneration))


def shunt_return(subckt, ohm, henry, signal="rx", ground="vss"):
    """The shunt stack at SIGNAL: the channel walk from SIGNAL that reaches GROUND within
    two devices, and its device on GROUND."""
    channel = [d for d in subckt.devices if d.model == "sg13_lv_nmos"]

    def ends(device):
        return device.nodes[device.terminal("d")], device.nodes[device.terminal("s")]

    found = []
    for first in channel:
        if signal not in ends(first):
            continue
        middle = [n for n in ends(first) if n != signal][0]
        if middle == ground:
            found.append((first, None))
            continue
        for second in channel:
            if second is not first and middle in ends(second) and ground in ends(second):
                found.append((first, second))
    bottom = _sole([second or first for first, second in found], f"shunt stack from {signal} to {ground}")
    end = "d" if bottom.nodes[bottom.terminal("d")] == ground else "s"
    subckt.insert(bottom, end, f"{signal}_shunt", ohm, henry)


def decoupling(subckt, ohm, henry, supply="vdd", ground="vss", label="decap"):
    """The route from the loads to the block's own decoupling, in series with its capacitors."""
    caps = [d for d in subckt.devices if d.model == "cap_cmim" and set(d.nodes) == {supply, ground}]
    if not caps:
        raise NetlistError(f"{subckt.name}: no cap_cmim from {supply} to {ground}")
    for device in caps:
        end = "p" if device.nodes[0] == supply else "n"
        subckt.insert(device, end, label, ohm * len(caps), henry * len(caps))


def series_port(subckt, port, ohm, henry, label):
    """A path in series with PORT of the subcircuit: the port's inside net is renamed and
    reached through R and L, for paths that end at a port (arms, emitter pins)."""
    if port not in subckt.ports:
        raise NetlistError(f"{subckt.name} has no port {port}")
    inner = f"{port}_inner"
    header = subckt.lines[subckt.start].split()
    for i in range(subckt.start + 1, subckt.end):
        tokens = subckt.lines[i].split()
        if tokens and tokens[0][0] in "xXrRcClL":
            subckt.lines[i] = " ".join(inner if token == port else token for token in tokens)
    subckt.lines[subckt.start] = " ".join(header)
    subckt.lines[subckt.end:subckt.end] = [
        f"rret_{label} {port} {port}_l {ohm:.6g}",
        f"lret_{label} {port}_l {inner} {henry:.6g}",
    ]
    subckt.end += 2
