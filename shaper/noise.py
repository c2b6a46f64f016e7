import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import netlist, spice

SOURCE = re.compile(r"^onoise_[a-z]+\.(.+)\.([^.]+)$")

# blocks by instance path below the bench's xdut, first match wins
BLOCKS = (
    ("xtia.xamp.", "opamp"),
    ("xtia.xrf.", "RF"),
    ("xtia.xrs.", "level shift"),
    ("xtia.xcf.", "CF"),
    ("xmcc.xv1.", "VDTA1"),
    ("xmcc.xv2.", "VDTA2"),
    ("xmcc.xc1", "C1"),
    ("xmcc.xc2", "C2"),
    ("xmcc.xrup.", "coupling legs"),
    ("xmcc.xrdn.", "coupling legs"),
    ("xmcc.", "mcc other"),
    ("xbias.", "bias"),
    ("xlines.", "lines"),
    ("xvref.", "vref"),
    ("xdac.", "dac"),
    ("xbuf.", "buffer"),
    ("xriso.", "drive"),
    ("xcina.", "drive"),
    ("xcinb.", "drive"),
    ("xrpu.", "damping legs"),
    ("xrpd.", "damping legs"),
    ("xcp.", "Cp"),
    ("xcsa.", "Cs"),
    ("xcsb.", "Cs"),
    ("xrsu.", "secondary legs"),
    ("xrsd.", "secondary legs"),
)

# parts and totals of one device must add up to within this share of the total power
TOLERANCE = 0.01


class NoiseError(ValueError):
    pass


@dataclass(frozen=True)
class Share:
    block: str
    power: float
    input_pa: float
    percent: float


@dataclass(frozen=True)
class Table:
    frequency: float
    input_pa: float
    shares: list
    closure: float


def read_raw(path):
    """Variables and values of an ngspice ASCII raw file, one list of values per variable."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()

    def header(key):
        for line in lines:
            if line.startswith(key + ":"):
                return line.split(":", 1)[1].strip()
        raise NoiseError(f"{path}: no '{key}' line")

    try:
        count = int(header("No. Variables"))
        points = int(header("No. Points"))
    except ValueError:
        raise NoiseError(f"{path}: the variable or point count is not a number") from None
    try:
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except ValueError:
        raise NoiseError(f"{path}: no 'Variables:' or 'Values:' section") from None

    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 2:
            raise NoiseError(f"{path}: bad variable line {line!r}")
        names.append(fields[1])
    if len(names) != count:
        raise NoiseError(f"{path}: {len(names)} variables listed, header says {count}")

    # each point opens with its index ahead of the first value
    tokens = " ".join(lines[values_at:]).split()
    expected = points * (count + 1)
    if len(tokens) != expected:
        raise NoiseError(f"{path}: {len(tokens)} numbers, expected {expected} for {points} points")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise NoiseError(f"{path}: not a number in the values") from None
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: non-finite values")
    return names, table.T


def device_totals(names):
    """Indices of the per-device totals among the noise sources, leaving out their parts."""
    sources = {name for name in names if SOURCE.match(name)}
    chosen, seen = [], set()
    for index, name in enumerate(names):
        if name not in sources or name in seen:
            continue
        # a part repeats its device's total name with a suffix such as _idid or _body
        element_start = name.rfind(".") + 1
        if any(name[cut] == "_" and name[:cut] in sources for cut in range(element_start + 1, len(name))):
            continue
        seen.add(name)
        chosen.append(index)
    return chosen


def block_of(name, mcc=None):
    """Block of a noise source; MCC maps each device of a flat mcc extraction to its block (mcc_blocks)."""
    path = SOURCE.match(name).group(1)
    local = path.split(".", 1)[1] + "." if "." in path else path + "."
    if mcc and local.startswith("xmcc."):
        device = local[len("xmcc."):].split(".")[0]
        if device in mcc:
            return mcc[device]
    for prefix, block in BLOCKS:
        if local.startswith(prefix):
            return block
    return local.split(".")[0]


def mcc_blocks(netlist_path, schematic=None):
    """The block of every device of the netlist's mcc, found by its model and nets in the schematic.

    A device that two blocks' devices could be (the ZN loads of both VDTAs share their nets) goes to a block named
    for both, and one of no schematic device (a dummy) to "mcc other"."""
    if schematic is None:
        schematic = "\n".join(netlist.read_netlist(spice.ROOT / "spice" / name) for name in ("mcc.sp", "vdta.sp"))
    found = {}
    for device, roles in netlist.roles(netlist.read_netlist(netlist_path), schematic).items():
        blocks = sorted({block_of(f"onoise_n.xdut.xmcc.{role}.n") for role in roles})
        found[device] = " or ".join(blocks) if blocks else "mcc other"
    return found


def table(path, frequency=5e6, tolerance=TOLERANCE, mcc=None):
    names, values = read_raw(path)
    for required in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if required not in names:
            raise NoiseError(f"{path}: no {required} vector")
    scale = values[names.index("frequency")]
    point = int(np.argmin(np.abs(scale - frequency)))
    if abs(scale[point] / frequency - 1) > 0.01:
        raise NoiseError(f"{path}: no point near {frequency / 1e6:g} MHz")

    output = values[names.index("onoise_spectrum")][point]
    input_density = values[names.index("inoise_spectrum")][point]
    if output <= 0 or input_density <= 0:
        raise NoiseError(f"{path}: the total noise is not positive")

    totals = device_totals(names)
    if not totals:
        raise NoiseError(f"{path}: no per-device noise sources")
    powers = {}
    for index in totals:
        block = block_of(names[index], mcc)
        powers[block] = powers.get(block, 0.0) + values[index][point] ** 2

    total_power = output ** 2
    closure = sum(powers.values()) / total_power
    if abs(closure - 1) > tolerance:
        raise NoiseError(
            f"{path}: the devices add up to {closure * 100:.2f}% of the output noise power, not 100%"
        )

    shares = [
        Share(block, power, input_density * math.sqrt(power / total_power) * 1e12, power / total_power * 100)
        for block, power in sorted(powers.items(), key=lambda item: -item[1])
    ]
    return Table(float(scale[point]), input_density * 1e12, shares, closure)


def format_table(result, title=""):
    lines = []
    if title:
        lines.append(title)
    lines.append(f"{'block':<16} {'pA/rtHz':>8} {'share %':>8}")
    for share in result.shares:
        lines.append(f"{share.block:<16} {share.input_pa:8.3f} {share.percent:8.2f}")
    summed = math.sqrt(sum(share.input_pa ** 2 for share in result.shares))
    lines.append(f"{'total':<16} {result.input_pa:8.3f} {100.0:8.2f}")
    lines.append(
        f"root sum of squares {summed:.3f} pA/rtHz, devices {result.closure * 100:.2f}% of the output power"
        f" at {result.frequency / 1e6:g} MHz"
    )
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m shaper.noise", description="Per-block input-referred noise.")
    parser.add_argument("raw", nargs="+", help="ASCII raw files of a .noise run with per-device sources")
    parser.add_argument("--frequency", type=float, default=5e6)
    parser.add_argument("--netlist", help="the run's cells.spice, to split an extracted mcc into its blocks")
    arguments = parser.parse_args(argv)

    status = 0
    for raw in arguments.raw:
        try:
            mcc = mcc_blocks(arguments.netlist) if arguments.netlist else None
            print(format_table(table(raw, arguments.frequency, mcc=mcc), title=str(raw)))
        except (NoiseError, ValueError, OSError) as error:
            print(f"noise table: {error}", file=sys.stderr)
            status = 1
        print()
    return status


if __name__ == "__main__":
    sys.exit(main())
