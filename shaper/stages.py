"""Stage decks: each stage of the shaper alone at its full-scale swing, the VDTA stages with the sizes of the mcc's own instances."""

import cmath
import math
import re
from pathlib import Path
from typing import NamedTuple

from . import blocks, model, spice
from .netlist import MOS, Instance, defines, read_netlist, subcircuit

SIZED = ("xv1", "xv2")


def instance_sizes(text):
    cell = subcircuit(text, "mcc")
    found = {part.name.lower(): part.params for part in cell.instances if part.cell == "vdta"}
    missing = [name for name in SIZED if name not in found]
    if missing:
        raise ValueError(f"mcc: no vdta instance {' or '.join(missing)}")
    return {name: found[name] for name in SIZED}


# the budget deck: every stage alone, each terminal driven with its node's level and fundamental

TONE_HZ = 5e6
STEP = "0.5n"
STOP = "1.2u"
BUDGET_PERIODS = 4
RECORD = "stages.txt"

# vdta ports that both stages share or that come from the lines; the stages split at them
SHARED = ("ZP", "VPT", "STD", "STX", "PL", "NB", "PB", "VDD", "VSS")
VDTA_PORTS = ("P", "N", "ZP", "ZN", "XP", "XM")
INSTANCES = {"vdta1": "xv1", "vdta2": "xv2"}

# stage, its vdta, the half of the vdta, and the ports whose sources read the stage's output current
VDTA_STAGES = (
    ("gmf1", "vdta1", "gmf", ("ZP", "ZN")),
    ("gms1", "vdta1", "gms", ("XP",)),
    ("gmf2", "vdta2", "gmf", ("ZP", "ZN")),
    ("gms2", "vdta2", "gms", ("XP",)),
)
SIGNAL_NODES = ("port1", "port2", "cn1", "cn2", "cpl")


class StageError(ValueError):
    pass


def _header(text, name):
    match = re.search(rf"^\s*\.subckt\s+{name}\s+(.*)$", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise StageError(f"no subcircuit {name} in the netlist")
    words = match.group(1).split()
    return [word for word in words if "=" not in word], " ".join(word for word in words if "=" in word)


def _body_lines(text, name):
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
        elif inside and words[0].lower().startswith(".ends"):
            return lines
        elif inside:
            lines.append(line)
    raise StageError(f"no complete subcircuit {name} in the netlist")


def split_vdta(text):
    """The gmF and gmS halves of the vdta as the subcircuits stage_gmf and stage_gms, with the vdta's own parameters.

    The halves are told apart by the nets they do not share: the gmF half holds P, N and ZN, the gmS half X+ and X-,
    and a device on shared nets alone (the ZP load) goes with gmF. In stage_gms the drain current of the pair device under
    X+ flows through vpair and that of the X+ steering device through vquad."""
    text = re.sub(r"\n\+", " ", text)
    ports, defaults = _header(text, "vdta")
    if [port.upper() for port in ports[: len(VDTA_PORTS)]] != list(VDTA_PORTS):
        raise StageError(f"vdta ports {' '.join(ports)} do not begin with {' '.join(VDTA_PORTS)}")
    devices = subcircuit(text, "vdta").instances
    body = _body_lines(text, "vdta")
    if len(devices) != len(body):
        raise StageError(f"vdta has {len(body)} lines, of which only {len(devices)} are subcircuit instances")

    # nets that are not shared, grouped by the devices that join them
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            net = parent[net]
        return net

    shared = set(SHARED)
    for part in devices:
        own = [node.upper() for node in part.nodes if node.upper() not in shared]
        for net in own:
            parent[root(net)] = root(own[0])
    for port in ("P", "N", "ZN", "XP", "XM"):
        if port not in parent:
            raise StageError(f"no vdta device is on {port}")
    if root("P") != root("N") or root("P") != root("ZN") or root("XP") != root("XM"):
        raise StageError("the gmF half does not hold P, N and ZN together, or the gmS half not X+ and X-")
    if root("P") == root("XP"):
        raise StageError("the gmF and gmS halves of the vdta share a net beside the shared ports")

    halves = {"gmf": [], "gms": []}
    for part in devices:
        own = [node.upper() for node in part.nodes if node.upper() not in shared]
        halves["gms" if own and root(own[0]) == root("XP") else "gmf"].append(part)

    # sensors on the x+ steering device and the pair device under it
    mos = [part for part in halves["gms"] if part.cell in MOS]
    quad = [part for part in mos if part.nodes[0].upper() == "XP" and part.nodes[2].upper() not in shared]
    if len(quad) != 1:
        raise StageError(f"{len(quad)} steering devices with their drain on X+, expected 1")
    common = quad[0].nodes[2].upper()
    pair = [part for part in mos if part.nodes[0].upper() == common]
    if len(pair) != 1:
        raise StageError(f"{len(pair)} pair devices with their drain on {common}, expected 1")
    sensed = []
    for part in halves["gms"]:
        if part is quad[0]:
            part = Instance(part.name, ["quad_sense"] + part.nodes[1:], part.cell, part.params)
        elif part is pair[0]:
            part = Instance(part.name, ["pair_sense"] + part.nodes[1:], part.cell, part.params)
        sensed.append(part)
    halves["gms"] = sensed

    lines, half_ports = [], {}
    for half, parts in halves.items():
        nets = {node.upper() for part in parts for node in part.nodes}
        half_ports[half] = [port.upper() for port in ports if port.upper() in nets]
        lines.append(f".subckt stage_{half} {' '.join(half_ports[half])} {defaults}".rstrip())
        if half == "gms":
            lines += ["vquad XP quad_sense 0", f"vpair {common} pair_sense 0"]
        lines += [f"{part.name} {' '.join(part.nodes)} {part.cell} {part.params}".rstrip() for part in parts]
        lines.append(f".ends stage_{half}")
    return "\n".join(lines) + "\n", half_ports


def _sine(name, plus, minus, level, phasor, freq):
    """A source of LEVEL plus |phasor| cos(2 pi freq t + arg phasor), held at LEVEL until its first rising zero crossing.

    The delayed start keeps the operating point at the level, because a start at any other point of the period would
    charge the follower's coupling capacitor and the line filters to an offset that decays over microseconds."""
    phasor = complex(phasor)
    delay = ((-(cmath.phase(phasor) + math.pi / 2)) % (2 * math.pi)) / (2 * math.pi * freq)
    return f"{name} {plus} {minus} sin({float(level)!r} {abs(phasor)!r} {freq:g} {delay!r})"


class BudgetDeck(NamedTuple):
    text: str
    columns: dict
    origin: str


def _vdta_source(text, root, mcc_path):
    """The vdta and the sizes of its instances: the netlist's own where its mcc is made of vdta instances, otherwise the schematic's."""
    if defines(text, "vdta"):
        try:
            return text, instance_sizes(text), "the netlist's vdta and mcc instances"
        except ValueError:
            pass
    sizes_path = Path(mcc_path) if mcc_path else root / "spice" / "mcc.sp"
    return read_netlist(root / "spice" / "vdta.sp"), instance_sizes(read_netlist(sizes_path)), \
        "the schematic's vdta and mcc instances, without the extraction's capacitances"


def budget_deck(netlist_path, root, nodes, drive, mcc_path=None, shaper_path=None, tone=TONE_HZ):
    """Deck with every stage of the shaper alone at its full-scale swing, the columns it writes and where its stages come from.

    NODES maps port1, port2, cn1, cn2 and cpl to (dc level, phasor of the fundamental) and DRIVE is the element
    current's amplitude, whose sine starts at time zero as in the thd deck. The vdta and its sizes come from the
    netlist where it holds the mcc's vdta instances, otherwise from spice/vdta.sp and spice/mcc.sp."""
    root = Path(root)
    missing = [node for node in SIGNAL_NODES if node not in nodes]
    if missing:
        raise StageError(f"no level or fundamental for {', '.join(missing)}")
    text = read_netlist(netlist_path)
    vdta_text, sized, origin = _vdta_source(text, root, mcc_path)
    halves, half_ports = split_vdta(vdta_text)
    parts, wires = blocks.terminations(read_netlist(shaper_path or root / "spice" / "shaper.sp"))

    deck = ["shaper stages alone at their full-scale swings", f".include {root / 'spice' / 'tia.sp'}"]
    for block in ("bias", "vref", "dac", "lines", "buffer"):
        if not defines(text, block):
            deck.append(f".include {root / 'spice' / f'{block}.sp'}")
    deck.append(halves.rstrip())
    deck += [".param b0=0 b1=0 b2=0 b3=0 b4=0", "vdd vdd 0 {vdd}"]
    deck += [f"vc{bit} code{bit} 0 {{b{bit}*vdd}}" for bit in range(5)]
    columns = {}

    # vdta stages, each with its own bias, dac and line filters
    for stage, vdta, half, read in VDTA_STAGES:
        deck.append(f"* {stage}")
        deck.append(f"xbias_{stage} vdd 0 nb_{stage} pb_{stage} bias")
        deck.append(f"xdac_{stage} code4 code3 code2 code1 code0 vpt_{stage} std_{stage} stx_{stage} pl_{stage} nb_{stage} pb_{stage} vdd 0 dac")
        raw = " ".join(f"{line}_{stage}" for line in ("nb", "pb", "pl", "stx", "std", "vpt"))
        filtered = " ".join(f"{line}f_{stage}" for line in ("nb", "pb", "pl", "stx", "std", "vpt"))
        deck.append(f"xlines_{stage} {raw} {filtered} vdd 0 lines")
        nets = {"VDD": "vdd", "VSS": "0", "XM": "vdd"}
        nets.update({line: f"{line.lower()}f_{stage}" for line in ("VPT", "STD", "STX", "PL", "NB", "PB")})
        for port, node in zip(("P", "N", "ZP", "ZN", "XP"), model.CONNECTIONS[vdta]):
            if port not in half_ports[half]:
                continue
            level, phasor = nodes[node]
            net = f"{port.lower()}_{stage}"
            deck.append(_sine(f"v{port.lower()}_{stage}", net, "0", level, phasor, tone))
            nets[port] = net
            if port in read:
                columns[(stage, node)] = f"i(v{port.lower()}_{stage})"
        deck.append(f"xs_{stage} {' '.join(nets[port] for port in half_ports[half])} stage_{half}")
        deck.append(f"+ {sized[INSTANCES[vdta]]}")
        if half == "gms":
            columns[(stage, "quad")] = f"i(v.xs_{stage}.vquad)"
            columns[(stage, "pair")] = f"i(v.xs_{stage}.vpair)"

    # tia on the element, its front into PORT1 held at the port's level and fundamental
    deck.append("* tia")
    deck += ["xbias_tia vdd 0 nb_tia pb_tia bias", "xvref_tia vdd 0 ref_tia vref"]
    deck.append(f"iin_tia 0 in_tia dc 0 sin(0 {float(drive)!r} {tone:g})")
    deck.append(f"cel_tia in_tia 0 {blocks.ELEMENT}")
    deck.append("xtia in_tia tia_tia tia_tia ref_tia nb_tia pb_tia vdd 0 tia")
    deck.append(f"cw_tia tia_tia 0 {wires['TIA']!r}")
    ends = {"TIA": "tia_tia", "DRIVE": "drive_tia", "PORT1": "port1_tia", "VSS": "0"}
    for index, part in enumerate(parts["front"]):
        deck.append(f"xfront_tia{index} {' '.join(ends[node.upper()] for node in part.nodes)} {part.cell} {part.params}")
    deck.append(_sine("vport1_tia", "port1_tia", "0", *nodes["port1"], tone))
    columns[("tia", "tia")] = "v(tia_tia)"

    # follower on PORT2 into the adc's load
    deck.append("* buffer")
    deck.append("xbias_buffer vdd 0 nb_buffer pb_buffer bias")
    deck.append(_sine("vport2_buffer", "port2_buffer", "0", *nodes["port2"], tone))
    deck.append("xbuf_buffer port2_buffer out_buffer nb_buffer vdd 0 buffer")
    deck.append(f"cadc_buffer out_buffer 0 {blocks.ADC_LOAD}")
    columns[("buffer", "out")] = "v(out_buffer)"

    vectors = " ".join(columns.values())
    deck += [".option method=gear reltol=1e-4", ".control", f"save {vectors}", f"tran {STEP} {STOP} 0 {STEP}",
             "set wr_vecnames", "set wr_singlescale", f"wrdata {RECORD} {vectors}", ".endc", ".end"]
    return BudgetDeck("\n".join(deck) + "\n", columns, origin)
