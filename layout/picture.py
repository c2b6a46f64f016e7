import argparse
import re
import sys
import tempfile
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from shaper.stamp import commit_label, generated_line  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "spice" / "mcc.sp"
COMMAND = "make layout-png (layout/picture.py)"

# drawing layers only, the kit's colours are not needed for a review picture
SHOWN = {
    (31, 0): 0x80a0ff, (1, 0): 0x00c000, (5, 0): 0xe00000, (8, 0): 0x4040ff, (10, 0): 0xc0c0c0,
    (30, 0): 0xff8000, (128, 0): 0xffd000, (36, 0): 0xa000a0, (126, 0): 0x808080, (67, 0): 0x60d0d0,
}

# pin text is datatype 25 of each metal
METALS = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5", 126: "TopMetal1", 134: "TopMetal2"}
TEXT_DATATYPE = 25

SCALE_UM = 100
RENDER_WIDTH = 2400
FIGURE_WIDTH_IN = 16
DPI = 100
MAX_BYTES = 300_000


class LayoutError(ValueError):
    pass


@dataclass(frozen=True)
class Pin:
    name: str
    layer: str
    x: float
    y: float
    edge: str
    distance: float


@dataclass(frozen=True)
class Facts:
    cell: str
    width: float
    height: float
    pins: tuple

    @property
    def area_mm2(self):
        return self.width * self.height * 1e-6


def nearest_edge(width, height, x, y):
    """The cell edge nearest to (x, y) from the lower left corner, and the distance to it; ties go to the first of
    left, bottom, right and top."""
    if not (0 <= x <= width and 0 <= y <= height):
        raise LayoutError(f"({x:g}, {y:g}) lies outside the cell of {width:g} by {height:g} um")
    distances = {"left": x, "bottom": y, "right": width - x, "top": height - y}
    edge = min(distances, key=distances.get)
    return edge, distances[edge]


def schematic_ports(path=SCHEMATIC, cell="mcc"):
    if not Path(path).is_file():
        raise LayoutError(f"{path}: no such file")
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1].lower() == cell:
            return [word for word in words[2:] if "=" not in word]
    raise LayoutError(f"{path}: no subcircuit {cell}")


def read_facts(gds, ports):
    """Size of the single top cell and the place of each pin label in it, measured from its lower left corner."""
    gds = Path(gds)
    if not gds.is_file():
        raise LayoutError(f"{gds}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LayoutError(f"{gds}: {error}") from None
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise LayoutError(f"{gds}: {len(tops)} top cells, expected one")
    top = tops[0]
    box = top.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise LayoutError(f"{gds}: the top cell {top.name} is empty")

    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            name = shape.text_string
            if info.datatype != TEXT_DATATYPE or info.layer not in METALS:
                raise LayoutError(f"{gds}: label {name} on {info.layer}/{info.datatype}, which is no metal's pin text")
            if name in labels:
                raise LayoutError(f"{gds}: label {name} is placed twice")
            x, y = shape.dtext.x - box.left, shape.dtext.y - box.bottom
            edge, distance = nearest_edge(box.width(), box.height(), x, y)
            labels[name] = Pin(name, METALS[info.layer], round(x, 3), round(y, 3), edge, round(distance, 3))

    missing = [port for port in ports if port not in labels]
    if missing:
        raise LayoutError(f"{gds}: no label for {', '.join(missing)}")
    extra = [name for name in labels if name not in ports]
    if extra:
        raise LayoutError(f"{gds}: labels {', '.join(extra)} are no port of {top.name}")
    return Facts(top.name, box.width(), box.height(), tuple(labels[port] for port in ports))


def facts_document(facts, source, time, commit):
    from shaper.datasheet import titled

    size = [["Width", f"{facts.width:.2f} um"], ["Height", f"{facts.height:.2f} um"],
            ["Area", f"{facts.width * facts.height:.0f} um2 ({facts.area_mm2:.4f} mm2)"]]
    pins = [[pin.name, pin.layer, f"{pin.x:.2f}", f"{pin.y:.2f}", pin.edge, f"{pin.distance:.2f}"] for pin in facts.pins]
    lines = [generated_line(COMMAND, source, time, commit), ""]
    lines += titled(f"Size of the drawn core {facts.cell}", ["Figure", "Value"], size)
    lines += [""]
    lines += titled(f"Pin labels of {facts.cell}, from the lower left corner",
                    ["Pin", "Layer", "x (um)", "y (um)", "Nearest edge", "Distance to it (um)"], pins)
    return "\n".join(lines) + "\n"


def render(gds, png, width):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.clear_layers()
    for (layer, datatype), colour in SHOWN.items():
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 1 if layer in (31, 36, 126, 67) else 0
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = round(width * box.height() / box.width())
    view.save_image_with_options(str(png), width, height, 0, 0, 0, box, False)


def label_rows(pins, spacing):
    """Pins alternately above and below the cell in x order, each row's labels at least SPACING apart."""
    rows = {"above": [], "below": []}
    for index, pin in enumerate(sorted(pins, key=lambda pin: (pin.x, pin.name))):
        row = rows["above" if index % 2 == 0 else "below"]
        place = max(pin.x, row[-1][1] + spacing) if row else pin.x
        row.append((pin, place))
    return rows


def picture(gds, png, facts):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from PIL import Image

    with tempfile.TemporaryDirectory() as work:
        raw = Path(work) / "core.png"
        render(gds, raw, RENDER_WIDTH)
        image = plt.imread(raw)

    margin = 0.9 * facts.height
    figure = plt.figure(figsize=(FIGURE_WIDTH_IN, FIGURE_WIDTH_IN * (facts.height + 2 * margin) / (facts.width * 1.04)), dpi=DPI)
    axes = figure.add_axes([0, 0, 1, 1])
    axes.imshow(image, extent=(0, facts.width, 0, facts.height), interpolation="antialiased")
    axes.add_patch(plt.Rectangle((0, 0), facts.width, facts.height, fill=False, linewidth=0.6, edgecolor="black"))
    axes.set_xlim(-0.02 * facts.width, 1.02 * facts.width)
    axes.set_ylim(-margin, facts.height + margin)
    axes.set_axis_off()

    # names in two rows, with leaders down or up to each label
    for side, row in label_rows(facts.pins, 0.045 * facts.width).items():
        text_y = facts.height + 0.55 * margin if side == "above" else -0.55 * margin
        for pin, place in row:
            axes.plot([pin.x], [pin.y], marker="o", markersize=3, color="black")
            axes.annotate(pin.name, (pin.x, pin.y), (place, text_y), fontsize=9, ha="left", va="center",
                          arrowprops={"arrowstyle": "-", "linewidth": 0.5, "color": "black"})

    # scale bar under the right end
    right = facts.width - 10
    bar_y = -0.55 * margin
    axes.plot([right - SCALE_UM, right], [bar_y, bar_y], color="black", linewidth=3, solid_capstyle="butt")
    axes.text(right - SCALE_UM / 2, bar_y - 0.18 * margin, f"{SCALE_UM} um", ha="center", va="top", fontsize=9)
    axes.text(right, facts.height + 0.55 * margin, f"{facts.cell}, {facts.width:.1f} by {facts.height:.1f} um",
              ha="right", va="center", fontsize=9)

    Path(png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=DPI)
    plt.close(figure)

    # a palette keeps the file small, the picture has few colours
    Image.open(png).convert("RGB").quantize(colors=64).save(png, optimize=True)
    if Path(png).stat().st_size > MAX_BYTES:
        raise LayoutError(f"{png}: {Path(png).stat().st_size} bytes, more than {MAX_BYTES}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Picture and pin table of the drawn core.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--facts", help="reStructuredText file for the size and pin table")
    arguments = parser.parse_args(argv)

    try:
        facts = read_facts(arguments.gds, schematic_ports())
        picture(arguments.gds, arguments.png, facts)
        print(f"picture.py: made {arguments.png} from {arguments.gds}")
        if arguments.facts:
            time = datetime.fromtimestamp(Path(arguments.gds).stat().st_mtime, timezone.utc)
            source = re.sub(r"^.*?(build/)", r"\1", Path(arguments.gds).as_posix())
            text = facts_document(facts, source, time, commit_label(("layout", "spice")))
            Path(arguments.facts).write_text(text)
            print(f"picture.py: wrote {arguments.facts}")
    except (ValueError, RuntimeError, OSError) as error:
        print(f"picture.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
