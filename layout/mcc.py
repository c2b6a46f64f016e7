import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# each vdta as instantiated in spice/mcc.sp: its pin nets, then its parameters in um
VDTA1 = {
    "nets": {"P": "CPL", "N": "CN1", "ZP": "PORT1", "ZN": "CPL", "XP": "CN1", "XM": "VDD"},
    "wf": 120, "lf": 0.5, "ntf": 25, "nlf": 25, "wdf": 5.4, "rdf": 0.5, "ws": 40, "nts": 15, "rds": 0.6, "wst": 150, "lst": 2, "nlx": 15,
}
VDTA2 = {
    "nets": {"P": "CPL", "N": "CN2", "ZP": "PORT2", "ZN": "CPL", "XP": "CN2", "XM": "VDD"},
    "wf": 49, "lf": 0.5, "ntf": 14, "nlf": 14, "wdf": 2, "rdf": 3.7, "ws": 40, "nts": 8, "rds": 6.4, "wst": 80, "lst": 2, "nlx": 8,
}
# capacitor arrays as unit side in um and units, coupling legs as width and length in um
C1 = (41, 5)
C2 = (41, 2)
LEG_UP = (4, 26.21)
LEG_DOWN = (4, 67.81)
PORTS = ["PORT1", "PORT2", "VPT", "STD", "STX", "PL", "NB", "PB", "VDD", "VSS", "CN1", "CN2", "CPL"]

LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "Via2": (29, 0), "Metal3": (30, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
}

# most fingers in one segment of an interdigitated group
SEGMENT = 6
GROUP_GAP = 3.0
SEGMENT_GAP = 1.0
LANE_PITCH = 1.0
COLUMN_PITCH = 0.6


@dataclass
class Device:
    finger: float
    length: float
    nets: dict
    segments: list


class Core:
    def __init__(self, lanes):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("mcc")
        self.lane_names = {}
        self.lane_count = lanes
        self.landings = {}
        self.columns = []
        self.cursor = {"top": 0.0, "bottom": 0.0}

    # drawing primitives

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*LAYERS[layer])
        self.top.shapes(index).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def text(self, layer, name, x, y):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DText(name, x, y))

    def place(self, name, params, x, y, rotation=0):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        trans = db.DCplxTrans(1, rotation, False, x, y)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell.dbbox().transformed(trans)

    def via1(self, x, y):
        self.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("Metal2", x - 0.155, y - 0.25, x + 0.155, y + 0.25)

    def via2(self, x, y):
        self.box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    # channel lanes and the metal3 columns down to them

    @property
    def channel_top(self):
        return (self.lane_count + 1) * LANE_PITCH

    def lane_y(self, net):
        if net not in self.lane_names:
            index = max(self.lane_names.values(), default=-1) + 1
            if index == self.lane_count:
                raise ValueError(f"no lane left for {net}")
            self.lane_names[net] = index
        return (self.lane_names[net] + 1) * LANE_PITCH

    def column_free(self, x, low, high):
        return all(abs(x - other) >= COLUMN_PITCH - 1e-6 or high < other_low - 0.6 or low > other_high + 0.6
                   for other, other_low, other_high in self.columns)

    def connect(self, net, x0, x1, y, metal1=False):
        """A metal3 column from a terminal at height y, anywhere in x0..x1, down or up to the net's lane."""
        lane = self.lane_y(net)
        low, high = sorted((y, lane))
        steps = int((x1 - x0 - 0.3) / 0.05)
        candidates = sorted((x0 + 0.15 + 0.05 * step for step in range(steps + 1)), key=lambda x: abs(x - (x0 + x1) / 2))
        for x in candidates:
            x = round(x, 3)
            if self.column_free(x, low, high):
                break
        else:
            raise ValueError(f"no room for a column of {net} in {x0:.2f}..{x1:.2f}")
        self.columns.append((x, low, high))
        if metal1:
            self.via1(x, y)
        self.via2(x, y)
        self.via2(x, lane)
        self.box("Metal3", x - 0.15, low - 0.15, x + 0.15, high + 0.15)
        self.landings.setdefault(net, []).append(x)
        return x

    def land(self, net, x):
        self.lane_y(net)
        self.landings.setdefault(net, []).append(x)

    def draw_lanes(self):
        spans = {}
        for net, xs in self.landings.items():
            spans.setdefault(self.lane_y(net), []).append((min(xs), max(xs), net))
        for shared in spans.values():
            for (_, end, net), (start, _, other) in zip(sorted(shared), sorted(shared)[1:]):
                if start - end < 2.0:
                    raise ValueError(f"lanes of {net} and {other} overlap")
        for net, xs in self.landings.items():
            y = self.lane_y(net)
            self.box("Metal2", min(xs) - 0.4, y - 0.2, max(xs) + 0.4, y + 0.2)
            if net in PORTS:
                self.box("Metal2.pin", min(xs) - 0.4, y - 0.2, min(xs) + 0.4, y + 0.2)
                self.text("Metal2.text", net, min(xs), y)

    # rows above and below the channel

    def row_origin(self, side, height):
        """Lower edge of the active area for a group in the given row."""
        if side == "top":
            return self.channel_top + 2.0
        return -2.0 - height - 0.6

    def transistor(self, model, finger, length, fingers, x, y, nets, dummy=None):
        """One segment: a kit PCell, a gate strap above it and source and drain bars on metal2."""
        width = round(finger * fingers, 3)
        self.place(model, {"w": f"{width}u", "l": f"{length}u", "ng": fingers}, x, y)
        top = y + finger

        # the PCell's contact strips are 0.3 um wide at a pitch of l + 0.38 um, the first one at x
        pitch = length + 0.38
        strips = [x + 0.15 + pitch * index for index in range(fingers + 1)]
        right = strips[-1] + 0.15

        self.box("GatPoly", x + 0.34, top + 0.18, right - 0.34, top + 0.58)
        for index in range(fingers):
            center = x + 0.3 + 0.04 + length / 2 + pitch * index
            self.box("Cont", center - 0.08, top + 0.3, center + 0.08, top + 0.46)
        if dummy is not None:
            self.box("Metal1", x + 0.07, top + 0.25, right - 0.07, top + 0.51)
            low, high = dummy
            for strip in strips:
                self.box("Metal1", strip - 0.08, min(low, y), strip + 0.08, max(high, top + 0.51))
            return right

        self.box("Metal1", x + 0.34, top + 0.25, right - 0.34, top + 0.51)
        drain_y = y + (top - y) * 0.75
        source_y = y + (top - y) * 0.25
        for index, strip in enumerate(strips):
            bar = source_y if index % 2 == 0 else drain_y
            self.box("Metal1", strip - 0.13, bar - 0.145, strip + 0.13, bar + 0.145)
            self.box("Via1", strip - 0.095, bar - 0.095, strip + 0.095, bar + 0.095)
        for bar in (source_y, drain_y):
            self.box("Metal2", x, bar - 0.2, right, bar + 0.2)

        self.connect(nets["gate"], x + 0.34, right - 0.34, top + 0.38, metal1=True)
        self.connect(nets["drain"], x, right, drain_y)
        self.connect(nets["source"], x, right, source_y)
        return right

    def group(self, side, model, devices, pattern):
        """Matched devices as segments in the given order, dummies at both ends, and a substrate or well tie."""
        tie_net = "VSS" if model == "nmos" else "VDD"
        finger, length = devices[pattern[0]].finger, devices[pattern[0]].length
        y = self.row_origin(side, finger)
        top = y + finger
        tie_low = top + 1.3 if side == "top" else y - 2.3
        tie_high = tie_low + 1.0
        x = self.cursor[side]
        start = x

        for name in ["dummy", *pattern, "dummy"]:
            if name == "dummy":
                x = self.transistor(model, finger, length, 1, x, y, None, dummy=(tie_low, tie_high)) + SEGMENT_GAP
                continue
            device = devices[name]
            x = self.transistor(model, finger, length, device.segments.pop(0), x, y, device.nets) + SEGMENT_GAP
        end = x - SEGMENT_GAP

        tie = "ptap1" if model == "nmos" else "ntap1"
        self.place(tie, {"w": f"{round(end - start, 2)}u", "l": "1u"}, start, tie_low)
        self.connect(tie_net, start + 0.3, end - 0.3, tie_low + 0.5, metal1=True)
        if model == "pmos":
            self.box("NWell", start - 0.8, min(y, tie_low) - 0.8, end + 0.8, max(top + 0.6, tie_high) + 0.8)
        self.cursor[side] = end + GROUP_GAP

    def resistor(self, side, width, length, ends):
        """An rppd laid along the row, its two heads on metal1 columns."""
        y = self.row_origin(side, width)
        x = self.cursor[side]
        self.place("rppd", {"w": f"{width}u", "l": f"{length}u", "b": 0}, x + 0.61 + length, y, rotation=90)
        for head, net in zip((x + 0.33, x + 0.89 + length), ends):
            self.connect(net, head - 0.16, head + 0.16, y + width / 2, metal1=True)
        self.cursor[side] = x + length + 1.22 + GROUP_GAP


def split(fingers, segments):
    """Finger counts of the segments, even but for the last, so that drains stay inside a segment."""
    base, extra = divmod(fingers // 2, segments)
    counts = [2 * (base + (1 if index < extra else 0)) for index in range(segments)]
    counts[-1] += fingers % 2
    return counts


def interleave(names, rounds):
    pattern = []
    for index in range(rounds):
        pattern += names if index % 2 == 0 else names[::-1]
    return pattern


def stages(table):
    """Total width, length and fingers of each stage, by the rules of spice/vdta.sp."""
    fingers = lambda width: math.floor(width / 5 + 0.5)  # noqa: E731
    return {
        "gmf": (table["wf"], table["lf"], fingers(table["wf"])),
        "gmf_tail": (2 * table["ntf"], 1, table["ntf"]),
        "gmf_load": (8 * table["nlf"], table.get("ll", 1), table["nlf"]),
        "gms": (table["ws"], 0.5, fingers(table["ws"])),
        "gms_tail": (2 * table["nts"], 1, table["nts"]),
        "steering": (table["wst"], table.get("lst", 1), fingers(table["wst"])),
        "x_load": (8 * table["nlx"], table.get("llx", 1), table["nlx"]),
    }


def devices_of(table, spec, prefix):
    """Each device with its finger width, its nets in the mcc, and for now its whole finger count as one segment."""
    sizes = stages(table)
    rename = lambda net: table["nets"].get(net, net if net in PORTS else f"{prefix}_{net}")  # noqa: E731
    result = {}
    for name, (stage, drain, gate, source) in spec.items():
        width, length, fingers = sizes[stage]
        nets = {"drain": rename(drain), "gate": rename(gate), "source": rename(source)}
        result[name] = Device(round(width / fingers / 0.005) * 0.005, length, nets, [fingers])
    return result


def draw_vdta(core, table, prefix, mirrored=False):
    """One VDTA, its input stages above the channel and its output stages below."""
    spec = {
        "mfp": ("gmf", "ZN", "P", "sfp"), "mfn": ("gmf", "ZP", "N", "sfn"),
        "mtfp": ("gmf_tail", "sfp", "NB", "VSS"), "mtfn": ("gmf_tail", "sfn", "NB", "VSS"),
        "msa": ("gms", "da", "ZP", "ssa"), "msb": ("gms", "db", "VPT", "ssb"),
        "mtsa": ("gms_tail", "ssa", "NB", "VSS"), "mtsb": ("gms_tail", "ssb", "NB", "VSS"),
        "mxa": ("steering", "XM", "STX", "da"), "mda": ("steering", "VDD", "STD", "da"),
        "mxb": ("steering", "XP", "STX", "db"), "mdb": ("steering", "VDD", "STD", "db"),
        "mlzp": ("gmf_load", "ZP", "PB", "VDD"), "mlzn": ("gmf_load", "ZN", "PB", "VDD"),
        "mlxp": ("x_load", "XP", "PL", "VDD"), "mlxm": ("x_load", "XM", "PL", "VDD"),
    }
    devices = devices_of(table, spec, prefix)
    local = lambda name: f"{prefix}_{name}"  # noqa: E731
    inputs, outputs = "top", "bottom"

    def matched(side, model, names, segments=None):
        count = segments or math.ceil(devices[names[0]].segments[0] / SEGMENT)
        for name in names:
            devices[name].segments = split(devices[name].segments[0], count)
        core.group(side, model, devices, interleave(names, count))

    # input pairs as ABBA, tails and loads interdigitated, the c node's stages at the capacitor's end
    steps = [
        lambda: matched(inputs, "nmos", ["mfp", "mfn"], segments=2),
        lambda: core.resistor(inputs, table["wdf"], table["rdf"], (local("sfp"), local("sfn"))),
        lambda: matched(inputs, "nmos", ["mtfp", "mtfn"]),
        lambda: matched(inputs, "nmos", ["msa", "msb"], segments=2),
        lambda: core.resistor(inputs, table.get("wds", 1), table["rds"], (local("ssa"), local("ssb"))),
        lambda: matched(inputs, "nmos", ["mtsa", "mtsb"]),
        lambda: matched(outputs, "pmos", ["mlxp", "mlxm"]),
        lambda: matched(outputs, "nmos", ["mxb", "mdb", "mxa", "mda"]),
        lambda: matched(outputs, "pmos", ["mlzp", "mlzn"]),
    ]
    for step in (steps[::-1] if mirrored else steps):
        step()


def draw_cap(core, unit, count, edge, net):
    """A MIM array of two rows beside the channel, its top plates taken to the net's lane, its bottom plates to VSS."""
    pitch = unit + 2.2
    columns = math.ceil(count / 2)
    left = edge - columns * pitch if edge < 0 else edge
    bottom = core.channel_top / 2 - pitch
    centers = []
    for index in range(count):
        column, row = divmod(index, 2)
        x, y = left + 1.1 + column * pitch, bottom + 1.1 + row * pitch
        core.place("cmim", {"w": f"{unit}u", "l": f"{unit}u"}, x, y)
        centers.append((x + unit / 2, y + unit / 2))
        if index + 2 < count:
            core.box("Metal5", x + unit, y + unit / 2 - 3, x + pitch, y + unit / 2 + 3)
        if row == 0 and index + 1 < count:
            core.box("Metal5", x + unit / 2 - 3, y + unit, x + unit / 2 + 3, y + pitch)

    # top plates strapped on topmetal1, bottom plates bridged on metal5
    # metal5 wider than 30 um needs slits, so the bottom plates are joined by narrow bridges, never by a plane
    side = 1 if edge < 0 else -1
    core.box("Metal5", edge - side, bottom, edge - side * 0.3, bottom + 2 * pitch)
    xs, ys = [x for x, _ in centers], [y for _, y in centers]
    near = max(xs) if edge < 0 else min(xs)
    for y in set(ys):
        core.box("TopMetal1", min(xs) - 1.0, y - 1.0, max(xs) + 1.0, y + 1.0)
    core.box("TopMetal1", near - 1.0, min(ys) - 1.0, near + 1.0, max(ys) + 1.0)

    inner, outer = edge + side * 3.0, edge + side * 6.0
    lane = core.lane_y(net)
    core.place("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2}, outer, lane)
    core.box("TopMetal1", near, lane - 0.82, outer, lane + 0.82)
    core.land(net, outer)

    ground = core.lane_y("VSS")
    core.place("via_stack", {"b_layer": "Metal2", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2}, inner, ground)
    core.box("Metal5", edge - side, ground - 0.5, inner, ground + 0.5)
    core.land("VSS", inner)


def main(path):
    core = Core(lanes=26)

    # the c nodes share the lane nearest the output stages, and they and the coupling node have empty lanes beside them
    core.lane_names.update({"CN1": 0, "CN2": 0, "CPL": 2, "spare": 3})
    draw_vdta(core, VDTA1, "v1")

    # coupling legs between the two vdtas
    middle = max(core.cursor.values())
    core.cursor = {"top": middle, "bottom": middle}
    core.resistor("top", *LEG_UP, ("VDD", "CPL"))
    core.resistor("bottom", *LEG_DOWN, ("CPL", "VSS"))

    middle = max(core.cursor.values())
    core.cursor = {"top": middle, "bottom": middle}
    draw_vdta(core, VDTA2, "v2", mirrored=True)

    draw_cap(core, *C1, -10.0, "CN1")
    draw_cap(core, *C2, max(core.cursor.values()) + 10.0, "CN2")
    core.draw_lanes()

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    core.layout.write(str(path))
    print(f"mcc.py: wrote {path}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/mcc.gds")
