"""Node admittances of the mcc as one cell, for its parasitic design criteria."""

import math
from pathlib import Path

from .netlist import defines, read_netlist, subcircuit

TONE_HZ = 5e6
OMEGA = 2 * math.pi * TONE_HZ

# dc levels of the held nodes, as fractions of VDD
LEVELS = {"PORT1": 0.65, "PORT2": 0.65, "CN1": 0.72, "CN2": 0.72, "CPL": 0.72}
DRIVEN = ("CN1", "CN2", "CPL")
LINES = ("VPT", "STD", "STX", "PL", "NB", "PB")


def passives(cell):
    """The capacitors of each C node and the rppd legs of the coupling node."""
    caps = {node: [part for part in cell.instances if part.cell == "cap_cmim" and part.nodes[0].upper() == node]
            for node in ("CN1", "CN2")}
    legs = [part for part in cell.instances if part.cell == "rppd" and "CPL" in (node.upper() for node in part.nodes[:2])]
    empty = [node for node, found in caps.items() if not found]
    if empty:
        raise ValueError(f"mcc has no cap_cmim on {', '.join(empty)}")
    if len(legs) != 2:
        raise ValueError(f"mcc has {len(legs)} rppd legs on CPL, expected 2")
    return caps, legs


def deck(netlist_path, root):
    """A deck that drives CN1, CN2 and CPL of three mcc copies in turn, every other node held at its dc level."""
    text = read_netlist(netlist_path)
    cell = subcircuit(text, "mcc")
    caps, legs = passives(cell)
    unknown = [port for port in cell.ports if port.upper() not in {*LEVELS, *LINES, "VDD", "VSS"}]
    if unknown:
        raise ValueError(f"mcc port {', '.join(unknown)} has no level in the port deck")

    lines = ["mcc node admittances"]
    for block in ("bias", "dac"):
        if not defines(text, block):
            lines.append(f".include {Path(root) / 'spice' / f'{block}.sp'}")
    lines += [".param b0=0 b1=0 b2=0 b3=0 b4=0", "vdd vdd 0 {vdd}"]
    lines += [f"vc{bit} code{bit} 0 {{b{bit}*vdd}}" for bit in range(5)]

    # one copy for each driven node, with its own bias and dac
    for driven in DRIVEN:
        tag = driven.lower()
        lines.append(f"xbias_{tag} vdd 0 nb_{tag} pb_{tag} bias")
        lines.append(f"xdac_{tag} code4 code3 code2 code1 code0 vpt_{tag} std_{tag} stx_{tag} pl_{tag} nb_{tag} pb_{tag} vdd 0 dac")
        for node, level in LEVELS.items():
            ac = " ac 1" if node == driven else ""
            lines.append(f"v{node.lower()}_{tag} {node.lower()}_{tag} 0 dc {{{level}*vdd}}{ac}")
        nets = {"VDD": "vdd", "VSS": "0"}
        nodes = [nets.get(port.upper(), f"{port.lower()}_{tag}") for port in cell.ports]
        lines.append(f"xmcc_{tag} {' '.join(nodes)} mcc")

    # the capacitors and legs alone, at the sizes of the mcc
    for node, found in caps.items():
        lines.append(f"vref_{node.lower()} ref_{node.lower()} 0 dc 0 ac 1")
        for index, cap in enumerate(found):
            lines.append(f"xref_{node.lower()}_{index} ref_{node.lower()} 0 cap_cmim {cap.params}")
    lines.append("vleg leg 0 dc {0.72*vdd} ac 1")
    ends = {"CPL": "leg", "VDD": "vdd", "VSS": "0"}
    for index, leg in enumerate(legs):
        nodes = [ends.get(node.upper()) for node in leg.nodes]
        if None in nodes:
            raise ValueError(f"mcc leg {leg.name} is not between CPL and a supply")
        lines.append(f"xleg_{index} {' '.join(nodes)} rppd {leg.params}")

    lines += [".control", f"ac lin 1 {TONE_HZ:g} {TONE_HZ:g}"]
    for driven in DRIVEN:
        tag = driven.lower()
        lines.append(f"let c_{tag} = -imag(i(v{tag}_{tag}))/{OMEGA!r}")
        lines.append(f"print c_{tag}")
    for node in caps:
        lines.append(f"let cref_{node.lower()} = -imag(i(vref_{node.lower()}))/{OMEGA!r}")
        lines.append(f"print cref_{node.lower()}")
    lines += ["let gleg = -real(i(vleg))", "print gleg", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def criteria(found, f_high=None):
    """cap_ratio from the printed capacitances, and pole_ratio where the upper -3 dB edge is given."""
    names = ["c_cn1", "c_cn2", "c_cpl", "cref_cn1", "cref_cn2", "gleg"]
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"port deck printed no {', '.join(missing)}")
    if any(found[name] <= 0 for name in names):
        raise ValueError("a node capacitance or the coupling conductance is not positive")

    result = {}
    ratios = []
    for side in ("cn1", "cn2"):
        parasitic = found[f"c_{side}"] - found[f"cref_{side}"]
        if parasitic <= 0:
            raise ValueError(f"{side.upper()} has less capacitance than its own capacitor")
        ratios.append(found[f"cref_{side}"] / parasitic)
        result[f"{side}_parasitic_ff"] = parasitic * 1e15
    result["cap_ratio"] = min(ratios)
    result["coupling_pf"] = found["c_cpl"] * 1e12
    if f_high is not None:
        pole_hz = found["gleg"] / (2 * math.pi * found["c_cpl"])
        result["pole_ratio"] = pole_hz / f_high
    return result
