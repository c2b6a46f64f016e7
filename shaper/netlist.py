import re
from dataclasses import dataclass, field
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


@dataclass
class Instance:
    name: str
    nodes: list
    cell: str
    params: str


@dataclass
class Subcircuit:
    ports: list
    instances: list
    capacitors: list = field(default_factory=list)


def read_netlist(path, seen=None):
    """Netlist text with its .include files in place and continuation lines joined."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return ""
    seen.add(path.resolve())
    text = re.sub(r"\n\+", " ", path.read_text())
    lines = []
    for line in text.splitlines():
        include = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?", line, re.IGNORECASE)
        if include:
            target = Path(include.group(1))
            target = target if target.is_absolute() else path.parent / target
            if target.is_file():
                lines.append(read_netlist(target, seen))
                continue
        lines.append(line)
    return "\n".join(lines)


def subcircuit(text, name):
    """Ports and instances of one .subckt in a netlist text."""
    found = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            found = Subcircuit([word for word in words[2:] if "=" not in word], [])
            continue
        if found is not None and keyword.startswith(".ends"):
            return found
        if found is not None and keyword[0] == "c" and len(words) == 4:
            found.capacitors.append(Instance(words[0], words[1:3], "c", words[3]))
        if found is not None and keyword[0] == "x":
            split = next((k for k, word in enumerate(words) if "=" in word), len(words))
            found.instances.append(Instance(words[0], words[1:split - 1], words[split - 1].lower(), " ".join(words[split:])))
    raise ValueError(f"no complete subcircuit {name} in the netlist")


def defines(text, name):
    return re.search(rf"^\s*\.subckt\s+{name}\s", text, re.IGNORECASE | re.MULTILINE) is not None


def transistors(text, name):
    """Paths and kinds of the MOS devices below one subcircuit, leaving out those whose drain is their source."""
    return [(device.path, device.cell) for device in devices(text, name)
            if device.cell in MOS and device.nets[0] != device.nets[2]]


PASSIVES = ("rppd", "cap_cmim")


@dataclass(frozen=True)
class Device:
    path: str
    cell: str
    nets: tuple
    params: str

    def signature(self):
        """What identifies the device whatever the extraction calls it: its model and nets, drain and source unordered."""
        if self.cell in MOS:
            drain, gate, source = self.nets[:3]
            return self.cell, gate, frozenset((drain, source))
        return self.cell, frozenset(self.nets[:2])

    def size(self):
        found = dict(re.findall(r"\b(w|l)=(\S+)", self.params))
        return " ".join(f"{key}={found[key]}" for key in ("w", "l") if key in found)


def devices(text, name, path="", nodes=None, prefix=""):
    """Every transistor, rppd and cap_cmim below one subcircuit, with its nets named as a flat extraction names them.

    A net inside an instance is written path_net, as Magic writes xv1_sfn for the net sfn of xv1."""
    cell = subcircuit(text, name)
    nodes = nodes or {}
    found = []
    for part in cell.instances:
        local = [nodes.get(node.lower(), f"{prefix}{node}".lower()) for node in part.nodes]
        if part.cell in MOS or part.cell in PASSIVES:
            found.append(Device(f"{path}{part.name}".lower(), part.cell, tuple(local), part.params))
        elif defines(text, part.cell):
            inner = subcircuit(text, part.cell)
            mapping = {port.lower(): net for port, net in zip(inner.ports, local)}
            found += devices(text, part.cell, f"{path}{part.name.lower()}.", mapping, f"{prefix}{part.name.lower()}_")
    return found


def roles(text, schematic, name="mcc"):
    """Each device of the subcircuit NAME in TEXT with the schematic devices it can be, by model and nets.

    Fingers of one schematic device share its nets, so each maps to that device. Devices whose nets two schematic
    devices share (the ZN loads of both VDTAs on CPL) map to both, and a device of no schematic net set to none."""
    drawn = {}
    for device in devices(schematic, name):
        drawn.setdefault(device.signature(), []).append(device.path)
    found = {}
    for device in devices(text, name):
        candidates = tuple(drawn.get(device.signature(), ()))
        found[device.path] = (device.path,) if device.path in candidates else candidates
    return found
