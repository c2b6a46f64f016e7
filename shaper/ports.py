"""Port admittances of the two VDTAs as the mcc instantiates them, for the parasitic design criteria."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

TONE_HZ = 5e6
OMEGA = 2 * math.pi * TONE_HZ


@dataclass
class Instance:
    name: str
    nodes: list
    cell: str
    params: str


def instances(netlist_path):
    """Instances of the mcc subcircuit, continuation lines joined."""
    text = Path(netlist_path).read_text()
    joined = re.sub(r"\n\+", " ", text)
    found = {}
    inside = False
    for line in joined.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == "mcc"
            continue
        if words[0].lower().startswith(".ends"):
            inside = False
            continue
        if inside and words[0].lower().startswith("x"):
            split = next((k for k, word in enumerate(words) if "=" in word), len(words))
            found[words[0].lower()] = Instance(words[0].lower(), words[1:split - 1], words[split - 1], " ".join(words[split:]))
    if not found:
        raise ValueError(f"{netlist_path}: no instances of subcircuit mcc")
    return found


def deck(mcc_path):
    """A deck that drives one port of each VDTA copy at a time, all others held at their dc levels."""
    parts = instances(mcc_path)
    cells = [part for part in parts.values() if part.cell == "vdta"]
    caps = [part for part in parts.values() if part.cell == "cap_cmim"]
    legs = [part for part in parts.values() if part.cell == "rppd"]
    if len(cells) != 2 or len(caps) != 2 or len(legs) != 2:
        raise ValueError(f"{mcc_path}: expected two vdta, two cap_cmim and two rppd instances")

    lines = [
        "vdta port admittances",
        ".param b0=0 b1=0 b2=0 b3=0 b4=0",
        "vdd vdd 0 {vdd}",
        "xbias vdd 0 nb pb bias",
    ]
    for bit in range(5):
        lines.append(f"vc{bit} code{bit} 0 {{b{bit}*vdd}}")
    lines.append("xdac code4 code3 code2 code1 code0 vpt std stx pl nb pb vdd 0 dac")

    # per cell: x+ driven, n driven, p and zn driven together
    drives = {"x": ("xp",), "n": ("n",), "c": ("p", "zn")}
    for index, cell in enumerate(cells, start=1):
        for mode, driven in drives.items():
            tag = f"{mode}{index}"
            levels = {"p": "{0.72*vdd}", "n": "{0.72*vdd}", "zp": "{0.65*vdd}", "zn": "{0.72*vdd}", "xp": "{0.72*vdd}"}
            for port in ("p", "n", "zp", "zn", "xp"):
                if port == "zn" and mode == "c":
                    continue
                ac = " ac 1" if port in driven else ""
                lines.append(f"v{port}{tag} {port}{tag} 0 dc {levels[port]}{ac}")
            zn = f"p{tag}" if mode == "c" else f"zn{tag}"
            lines.append(f"x{tag} p{tag} n{tag} zp{tag} {zn} xp{tag} vdd vpt std stx pl nb pb vdd 0 vdta {cell.params}")

    # the capacitors and the coupling legs, as drawn in the mcc
    for index, cap in enumerate(caps, start=1):
        lines.append(f"vcap{index} cap{index} 0 dc 0 ac 1")
        lines.append(f"xcap{index} cap{index} 0 cap_cmim {cap.params}")
    lines.append("vleg leg 0 dc {0.72*vdd} ac 1")
    for index, leg in enumerate(legs, start=1):
        ends = ["leg" if node.lower() == "cpl" else ("vdd" if node.lower() == "vdd" else "0") for node in leg.nodes[:2]]
        lines.append(f"xleg{index} {ends[0]} {ends[1]} 0 rppd {leg.params}")

    lines += [".control", f"ac lin 1 {TONE_HZ:g} {TONE_HZ:g}"]
    for index in (1, 2):
        lines.append(f"let cx{index} = -imag(i(vxpx{index}))/{OMEGA!r}")
        lines.append(f"let cn{index} = -imag(i(vnn{index}))/{OMEGA!r}")
        lines.append(f"let cc{index} = -imag(i(vpc{index}))/{OMEGA!r}")
        lines.append(f"let ccap{index} = -imag(i(vcap{index}))/{OMEGA!r}")
        lines += [f"print cx{index}", f"print cn{index}", f"print cc{index}", f"print ccap{index}"]
    lines += ["let gleg = -real(i(vleg))", "print gleg", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def criteria(found, f_high):
    """cap_ratio and pole_ratio from the printed admittances and the upper -3 dB edge."""
    names = [f"{kind}{index}" for index in (1, 2) for kind in ("cx", "cn", "cc", "ccap")] + ["gleg"]
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"port deck printed no {', '.join(missing)}")
    if any(found[name] <= 0 for name in names):
        raise ValueError("a port capacitance or the coupling conductance is not positive")
    cap_ratio = min(found[f"ccap{index}"] / (found[f"cx{index}"] + found[f"cn{index}"]) for index in (1, 2))
    coupling = found["cc1"] + found["cc2"]
    pole_hz = found["gleg"] / (2 * math.pi * coupling)
    return {"cap_ratio": cap_ratio, "pole_ratio": pole_hz / f_high, "coupling_pf": coupling * 1e12}
