import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import bench, runs, spice
from .bench import code_bits
from .datasheet import titled
from .netlist import read_netlist
from .stamp import commit_label, generated_line

RAIL = "VDD"
SUPPLY_DECK = "supply"

# the blocks must add up to the supply deck's idd_ma within 1%, and to the split deck's own rail current within 0.1%
TOTAL_TOLERANCE = 0.01
OUTSIDE_TOLERANCE = 0.001

# blocks by instance, the tia and the mcc split inside their own copies
SHAPER_BLOCKS = {
    "xbias": "bias", "xvref": "vref", "xlines": "lines", "xdac": "dac", "xbuf": "buffer",
    "xrpu": "primary_legs", "xrpd": "primary_legs", "xrsu": "secondary_legs", "xrsd": "secondary_legs",
}
TIA_BLOCKS = {"xamp": "opamp", "xrs": "level_shift"}
SPLIT_INSIDE = ("xtia", "xmcc")
MCC_COPY = "mcc_split"


@dataclass(frozen=True)
class Block:
    name: str
    label: str
    instances: str


# table order, and every group that the bench must find
BLOCKS = (
    Block("opamp", "TIA opamp", "xtia.xamp"),
    Block("level_shift", "TIA level shift resistor", "xtia.xrs"),
    Block("mcc", "mcc without its coupling legs", "xmcc, all but the legs"),
    Block("coupling_legs", "mcc coupling legs (VDD to CPL)", "xmcc, rppd from VDD to CPL"),
    Block("dac", "dac", "xdac"),
    Block("bias", "bias", "xbias"),
    Block("vref", "vref", "xvref"),
    Block("buffer", "buffer", "xbuf"),
    Block("lines", "line filters", "xlines"),
    Block("primary_legs", "primary legs", "xrpu, xrpd"),
    Block("secondary_legs", "secondary legs", "xrsu, xrsd"),
)


class SplitError(ValueError):
    pass


def node_span(words):
    """Index range of the nodes in an element line, or None for an element kind that is not read."""
    kind = words[0][0].lower()
    if kind == "x":
        end = next((index for index, word in enumerate(words) if "=" in word), len(words))
        return 1, end - 1
    if kind in "crlvid":
        return 1, 3
    if kind == "m":
        return 1, 5
    return None


def split_rail(text, cell, group_of, name=None, cells=None, keep=(), rail=RAIL):
    """Copy of the subcircuit CELL in which every element on RAIL takes it through a 0 V source of its group.

    group_of(element, cell, nodes) names the group. Elements in KEEP stay on the rail, because they are split
    inside their own copies, and CELLS renames the subcircuits that instances call. Returns the copy's lines
    and the groups in order of first use."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\s*\.subckt\s+{re.escape(cell)}\s", line, re.IGNORECASE)), None)
    if start is None:
        raise SplitError(f"no subcircuit {cell} in the netlist")
    end = next((index for index in range(start + 1, len(lines)) if re.match(r"\s*\.ends\b", lines[index], re.IGNORECASE)), None)
    if end is None:
        raise SplitError(f"subcircuit {cell} has no .ends")
    header = lines[start].split()
    if not any(word.upper() == rail for word in header[2:]):
        raise SplitError(f"subcircuit {cell} has no port {rail}")

    body, groups, left, kept = [], [], [], set()
    for line in lines[start + 1:end]:
        words = line.split()
        words = words[:next((index for index, word in enumerate(words) if word.startswith("$")), len(words))]
        if not words or words[0].startswith(("*", ".")):
            body.append(line)
            continue
        span = node_span(words)
        if span is None:
            if any(word.upper() == rail for word in words[1:]):
                raise SplitError(f"{cell}: cannot read the nodes of {words[0]}")
            body.append(line)
            continue
        first, last = span
        element = words[0].lower()
        called = words[last].lower() if element.startswith("x") else ""
        if called in (cells or {}):
            words[last] = cells[called]
        on_rail = any(word.upper() == rail for word in words[first:last])
        if element in keep:
            kept.add(element)
            body.append(" ".join(words))
            continue
        if not on_rail:
            body.append(" ".join(words))
            continue
        group = group_of(element, called, [word.upper() for word in words[first:last]])
        if group is None:
            left.append(words[0])
            continue
        if group not in groups:
            groups.append(group)
        words[first:last] = [f"{rail}_{group}" if word.upper() == rail else word for word in words[first:last]]
        body.append(" ".join(words))

    if left:
        raise SplitError(f"{cell}: {', '.join(left)} on {rail} in no block")
    missing = sorted(set(keep) - kept)
    if missing:
        raise SplitError(f"{cell}: no instance {', '.join(missing)} to split inside its own copy")
    sensors = [f"vsense_{group} {rail} {rail}_{group} dc 0" for group in groups]
    return [" ".join([header[0], name or cell, *header[2:]]), *sensors, *body, ".ends"], groups


def by_instance(blocks, cell):
    """group_of for a fixed map of instance names; a name in the map that the cell lacks is an error at the end."""
    def group_of(element, called, nodes):
        return blocks.get(element)

    def unused(instances):
        stale = sorted(set(blocks) - set(instances))
        if stale:
            raise SplitError(f"{cell}: no instance {', '.join(stale)}")

    return group_of, unused


def mcc_group(element, called, nodes):
    """The coupling legs are the rppd between VDD and CPL, every other element on VDD is the mcc's own."""
    if called == "rppd" and set(nodes[:2]) == {RAIL, "CPL"}:
        return "coupling_legs"
    return "mcc"


def instance_names(text, cell):
    found, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside = True
        elif inside and words[0].lower().startswith(".ends"):
            return found
        elif inside and not words[0].startswith(("*", ".")):
            found.append(words[0].lower())
    raise SplitError(f"no complete subcircuit {cell} in the netlist")


def split_copies(netlist_text, shaper_text, tia_text):
    """The shaper, its tia and its mcc with a sense source on VDD for every block; returns the text and the
    ngspice paths of the sources below the shaper's instance, by group."""
    shaper_group, shaper_unused = by_instance(SHAPER_BLOCKS, "shaper")
    shaper, shaper_groups = split_rail(shaper_text, "shaper", shaper_group, cells={"mcc": MCC_COPY}, keep=SPLIT_INSIDE)
    shaper_unused(instance_names(shaper_text, "shaper"))

    tia_group, tia_unused = by_instance(TIA_BLOCKS, "tia")
    tia, tia_groups = split_rail(tia_text, "tia", tia_group)
    tia_unused(instance_names(tia_text, "tia"))

    mcc, mcc_groups = split_rail(netlist_text, "mcc", mcc_group, name=MCC_COPY)

    paths = {}
    for prefix, groups in (("", shaper_groups), ("xtia.", tia_groups), ("xmcc.", mcc_groups)):
        for group in groups:
            if group in paths:
                raise SplitError(f"group {group} is sensed twice")
            paths[group] = f"{prefix}vsense_{group}"
    missing = [block.name for block in BLOCKS if block.name not in paths]
    if missing:
        raise SplitError(f"no element on {RAIL} found for {', '.join(missing)}")
    unknown = [group for group in paths if group not in {block.name for block in BLOCKS}]
    if unknown:
        raise SplitError(f"groups {', '.join(unknown)} have no row")
    return "\n".join(tia + mcc + shaper) + "\n", paths


INCLUDE = re.compile(r'^\s*\.include\s+"?spice/(tia|shaper)\.sp"?\s*$', re.IGNORECASE)
SAVE = re.compile(r"^\s*save\s+(.*\S)\s*$", re.IGNORECASE)
AVERAGE = re.compile(r"^\s*meas\s+tran\s+\S+\s+avg\s+i\((\w+)\)\s+(from=\S+\s+to=\S+)\s*$", re.IGNORECASE)
DUT = re.compile(r"^\s*(x\w+)\s.*\sshaper\s*$", re.IGNORECASE)


def split_deck(supply_text, copies, paths):
    """The supply deck with the shaper and tia taken from COPIES and every sense source averaged over its window."""
    lines = supply_text.splitlines()
    includes = [index for index, line in enumerate(lines) if INCLUDE.match(line)]
    found = {INCLUDE.match(lines[index]).group(1).lower() for index in includes}
    if found != {"tia", "shaper"} or len(includes) != 2:
        raise SplitError("the supply deck does not include spice/tia.sp and spice/shaper.sp once each")
    saves = [index for index, line in enumerate(lines) if SAVE.match(line)]
    averages = [index for index, line in enumerate(lines) if AVERAGE.match(line)]
    duts = [DUT.match(line).group(1).lower() for line in lines if DUT.match(line)]
    if len(saves) != 1 or len(averages) != 1 or len(duts) != 1:
        raise SplitError("the supply deck needs one save line, one 'meas tran NAME avg i(SOURCE)' and one shaper instance")

    window = AVERAGE.match(lines[averages[0]]).group(2)
    vectors = {group: f"i(v.{duts[0]}.{path})" for group, path in paths.items()}
    measures = []
    for group, vector in vectors.items():
        measures += [f"meas tran isense_{group} avg {vector} {window}", f"let {group}_ua = isense_{group}*1e6", f"print {group}_ua"]

    lines[saves[0]] = lines[saves[0]].rstrip() + " " + " ".join(vectors.values())
    lines[averages[0]:averages[0] + 1] = [lines[averages[0]], *measures]
    lines[includes[0]] = f".include {copies}"
    del lines[includes[1]]
    return "\n".join(lines) + "\n"


def block_currents(found, groups):
    missing = [group for group in groups if f"{group}_ua" not in found]
    if missing:
        raise SplitError(f"the split deck printed no {', '.join(f'{group}_ua' for group in missing)}")
    return {group: found[f"{group}_ua"] for group in groups}


def check_total(currents, idd_ma, own_ma=None):
    """Sum of the block currents in mA, held against the supply bench's idd_ma and the split deck's own."""
    total = sum(currents.values()) / 1e3
    if not (math.isfinite(idd_ma) and idd_ma > 0):
        raise SplitError(f"the supply bench gave idd_ma {idd_ma!r}")
    if abs(total / idd_ma - 1) > TOTAL_TOLERANCE:
        raise SplitError(f"blocks sum to {total:.4f} mA against the supply bench's {idd_ma:.4f} mA")
    if own_ma is not None and abs(total - own_ma) > OUTSIDE_TOLERANCE * idd_ma:
        raise SplitError(f"{own_ma - total:.4g} mA of the split deck's supply current is in no block")
    return total


def bench_supply_blocks(setting):
    """Supply current of each block at the corner's trimmed code, from the supply deck with a sense source per block."""
    code = setting.search()
    plain, folder = setting.simulate(SUPPLY_DECK, SUPPLY_DECK, code_bits(code))
    if "idd_ma" not in plain:
        raise spice.SpiceError(f"{folder}: {SUPPLY_DECK}.sp printed no idd_ma")

    copies, paths = split_copies(read_netlist(setting.netlist), read_netlist(spice.ROOT / "spice" / "shaper.sp"),
                                 read_netlist(spice.ROOT / "spice" / "tia.sp"))
    split = setting.folder / "split"
    split.mkdir(parents=True, exist_ok=True)
    (split / "blocks.sp").write_text(copies)
    deck = split_deck((setting.benches / f"{SUPPLY_DECK}.sp").read_text(), (split / "blocks.sp").resolve(), paths)
    found = setting.run_generated(deck, "split", code_bits(code))
    if "idd_ma" not in found:
        raise spice.SpiceError(f"{split}: the split deck printed no idd_ma")

    currents = block_currents(found, [block.name for block in BLOCKS])
    total = check_total(currents, plain["idd_ma"], found["idd_ma"])
    return {
        "code": code,
        **{f"{name}_ua": value for name, value in currents.items()},
        "total_ma": total,
        "idd_ma": plain["idd_ma"],
        "total_error_pct": (total / plain["idd_ma"] - 1) * 100,
    }


BENCHES = {"supply_blocks": bench_supply_blocks}


# generated table

CORNERS = ("tt", "slow", "fast")
COMMAND = "make interface (shaper/placement.py)"
TABLE = spice.ROOT / "doc" / "interface_supply.rst"
BENCH = "supply_blocks"


def read_runs(folder, corners=CORNERS):
    """Each corner's run, with every figure that the table needs."""
    needed = ["code", *(f"{block.name}_ua" for block in BLOCKS), "total_ma", "idd_ma", "total_error_pct"]
    return {corner: runs.load_run(folder, BENCH, corner, needed) for corner in corners}


def supply_document(loaded, commit):
    header = ["Block", "Instances", *(f"{corner} (uA)" for corner in loaded)]
    figures = [run.figures for run in loaded.values()]
    rows = [["trimmed code", "", *(f"{found['code']:.0f}" for found in figures)]]
    for block in BLOCKS:
        rows.append([block.label, block.instances, *(f"{found[f'{block.name}_ua']:.1f}" for found in figures)])
    rows.append(["total", "", *(f"{found['total_ma'] * 1e3:.1f}" for found in figures)])
    rows.append(["supply deck alone (idd_ma)", "", *(f"{found['idd_ma'] * 1e3:.1f}" for found in figures)])
    rows.append(["difference (%)", "", *(f"{round(found['total_error_pct'], 3) or 0.0:+.3f}" for found in figures)])
    lines = [generated_line(COMMAND, "the runs of benches/interface.toml", runs.newest(loaded.values()), commit), ""]
    lines += titled("Supply current by block", header, rows)
    return "\n".join(lines) + "\n"


def write_table(folder, out, corners=CORNERS, commit=None):
    text = supply_document(read_runs(folder, corners), commit or commit_label(("spice", "shaper")))
    Path(out).write_text(text)
    return text


def main(argv=None):
    return bench.main(argv, BENCHES, "python3 -m shaper.placement", "Supply current by block.",
                      bench.Table(write_table, TABLE))


if __name__ == "__main__":
    sys.exit(main())
