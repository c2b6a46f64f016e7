import argparse
import json
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import matplotlib  # noqa: E402
import matplotlib.ticker  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import results, spice, trim  # noqa: E402
from .band import BandError, find_band  # noqa: E402
from .bench import code_bits  # noqa: E402
from .sweep import read_sweep  # noqa: E402

CORNERS = results.CORNERS
CODES = 1 << trim.BITS
COMMAND = "make datasheet (shaper/datasheet.py)"

TRIM_ROW = "fc_trim"
PLOT_MHZ = (1.0, 20.0)
FREQUENCY_TICKS = (1, 2, 3, 4, 5, 6, 8, 10, 15, 20)

# a decade sweep of 20 points stops at 19.95 MHz, short of the plot's 20
REACH = 0.01

SPECTRUM_DECK = "noise_spectrum.sp"
SPECTRUM_FILE = "spectrum.txt"

# the spectrum reruns the noise bench's circuit, models and code, and must meet its figure this closely
SPECTRUM_TOLERANCE = 0.02

EXTRACTED = "mcc, extracted by Magic"
MODEL_FIGURES = {
    "model.fc_error_pct": "model and extracted layout",
    "model.cap_ratio": "port deck of the model bench, extracted mcc",
    "model.pole_ratio": "port deck of the model bench, extracted mcc",
}
MODEL_BENCHES = {"yield": "model", "coupling": "model of the extracted mcc"}
TRANSISTORS = "extracted mcc, schematic rest"
SCHEMATIC = "schematic"
PARASITICS = {"c": "capacitance only", "rc": "resistance and capacitance"}

CODE_LINE = re.compile(r"^code = (\d+)\s*$", re.MULTILINE)
NOISE_TITLE = re.compile(r"^input-referred noise by block, (\S+), code (\d+)$")
NOISE_HEADER = re.compile(r"^block\s+pA/rtHz\s+share %$")
NOISE_ROW = re.compile(r"^(\S.*?)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)$")
NOISE_SUM = re.compile(
    r"^root sum of squares (\d+\.\d+) pA/rtHz, devices (\d+\.\d+)% of the output power at ([\d.]+) MHz$"
)

COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
FIGURE_SIZE = (8, 5)
DPI = 100


class DatasheetError(ValueError):
    pass


@dataclass
class Run:
    folder: Path
    name: str
    date: str
    rows: dict
    status: dict
    items: dict

    @property
    def spec(self):
        return self.folder / "spec"

    def label(self):
        return f"sign-off run {self.name} of {self.date}"


@dataclass
class Config:
    rows: dict
    corners: dict
    cells: dict

    def trim_point(self):
        at = self.rows.get(TRIM_ROW, {}).get("at", {})
        if not all(isinstance(at.get(key), (int, float)) for key in ("vdd", "temp")):
            raise DatasheetError(f"the configuration's row {TRIM_ROW} sets no single vdd and temp")
        return f"{at['vdd']:g} V and {at['temp']:g} C"


@dataclass
class NoiseTable:
    corner: str
    code: int
    frequency_mhz: float
    blocks: list
    total: float
    closure: float


# inputs

def load_run(folder):
    folder = Path(folder)
    report = folder / "report.json"
    try:
        rows, status = results.load(folder)
        data = json.loads(report.read_text())
        items = data["checks"]["spec"]["items"]
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{report}: {error}") from None
    except KeyError as error:
        raise DatasheetError(f"{report}: no {error} in the report") from None

    # the report carries no date, so the run is dated by its report file
    stamp = datetime.fromtimestamp(report.stat().st_mtime, timezone.utc)
    return Run(
        folder=folder,
        name=data.get("name") or folder.name,
        date=stamp.strftime("%Y-%m-%d %H:%M UTC"),
        rows=rows,
        status=status,
        items={item["name"]: item for item in items},
    )


def load_config(path, root=spice.ROOT):
    rows, corners, cells = {}, {}, {}

    def read(path):
        if not path.is_file():
            raise DatasheetError(f"{path}: no such file")
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{path}: {error}") from None
        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            read(Path(root) / include)
        for corner in data.get("corner", []):
            corners[corner["name"]] = corner
        for cell in data.get("cell", []):
            cells[cell["name"]] = cell
        for row in data.get("spec", []):
            if "name" not in row or "figure" not in row:
                raise DatasheetError(f"{path}: a [[spec]] row without name or figure")
            rows[row["name"]] = row

    read(Path(path))
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise DatasheetError(f"{path}: no corner {', '.join(missing)}")
    return Config(rows, corners, cells)


def load_pending(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    reasons = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        key, separator, reason = line.partition("  ")
        if not separator or not key or " " in key or not reason.strip():
            raise DatasheetError(f"{path}, line {number}: not a key and a reason parted by two spaces: {line!r}")
        reasons[key] = reason.strip()
    return reasons


def logged_code(log):
    if not log.is_file():
        raise DatasheetError(f"{log}: no such file")
    found = CODE_LINE.findall(log.read_text(errors="replace"))
    if not found:
        raise DatasheetError(f"{log}: no line 'code = N'")
    code = int(found[-1])
    if not 0 <= code < CODES:
        raise DatasheetError(f"{log}: code {code} is outside 0 to {CODES - 1}")
    return code


def trimmed_codes(run):
    return {corner: logged_code(run.spec / "codes" / corner / "command.log") for corner in CORNERS}


def check_code(run, bench, corner, code):
    log = run.spec / bench / corner / "command.log"
    found = logged_code(log)
    if found != code:
        raise DatasheetError(f"{log}: code {found}, but the codes bench trimmed {corner} to code {code}")


def response(path):
    sweep = read_sweep(path, "vm(out)", scale="frequency")
    return sweep.scale, sweep.values


def centre(path):
    try:
        return find_band(*response(path)).fc
    except BandError as error:
        raise DatasheetError(f"{path}: {error}") from None


def code_map(run, corner):
    folder = run.spec / "codes" / corner / "codes"
    return [centre(folder / f"code_{code:02d}" / "ac.txt") for code in range(CODES)]


def read_noise_table(path, corner, code):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    lines = [(number, line.rstrip()) for number, line in enumerate(path.read_text().splitlines(), start=1)]
    lines = [(number, line) for number, line in lines if line]
    if len(lines) < 4:
        raise DatasheetError(f"{path}: {len(lines)} lines, not a noise table")

    # title and column names
    number, line = lines[0]
    title = NOISE_TITLE.match(line)
    if not title:
        raise DatasheetError(f"{path}, line {number}: no title 'input-referred noise by block, CORNER, code N'")
    if title.group(1) != corner or int(title.group(2)) != code:
        raise DatasheetError(
            f"{path}, line {number}: table of {title.group(1)}, code {title.group(2)}, expected {corner}, code {code}"
        )
    number, line = lines[1]
    if not NOISE_HEADER.match(line):
        raise DatasheetError(f"{path}, line {number}: no column names 'block pA/rtHz share %'")

    # blocks, then the total and the closing line
    blocks, total = [], None
    for number, line in lines[2:-1]:
        row = NOISE_ROW.match(line)
        if not row or total is not None:
            raise DatasheetError(f"{path}, line {number}: not a block row: {line!r}")
        if row.group(1) == "total":
            total = float(row.group(2))
        else:
            blocks.append((row.group(1), float(row.group(2)), float(row.group(3))))
    if total is None or not blocks:
        raise DatasheetError(f"{path}: no block rows or no total row")
    number, line = lines[-1]
    summary = NOISE_SUM.match(line)
    if not summary:
        raise DatasheetError(f"{path}, line {number}: no closing 'root sum of squares' line: {line!r}")
    return NoiseTable(corner, code, float(summary.group(3)), blocks, total, float(summary.group(2)))


def noise_frequency(tables):
    frequencies = {table.frequency_mhz for table in tables.values()}
    if len(frequencies) != 1:
        raise DatasheetError(f"noise tables at different frequencies: {sorted(frequencies)} MHz")
    return frequencies.pop() * 1e6


def noise_spectrum(run, config, corner, code, work):
    bench = run.spec / "noise" / corner
    header, cells = bench / "header.spice", bench / "cells.spice"
    for path in (header, cells):
        if not path.is_file():
            raise DatasheetError(f"{path}: no such file")
    setting = config.corners[corner]
    overrides = (f".temp {float(setting['temp']):g}", f".param vdd={float(setting['vdd']):g}")
    text = spice.compose(
        spice.ROOT / "benches" / SPECTRUM_DECK,
        header=header,
        netlist=cells,
        overrides=overrides,
        params=code_bits(code),
    )
    folder = Path(work) / corner
    (folder / SPECTRUM_FILE).unlink(missing_ok=True)
    spice.run(text, folder)
    sweep = read_sweep(folder / SPECTRUM_FILE, "inoise_spectrum", scale="frequency")
    return sweep.scale, sweep.values * 1e12


def check_spectrum(run, corner, freq, density, frequency):
    spot = run.rows.get("noise", {}).get("values", {}).get(corner)
    if not spot:
        raise DatasheetError(f"{run.spec / 'values.csv'}: no noise figure at {corner} to check the spectrum against")
    found = float(np.interp(math.log(frequency), np.log(freq), density))
    if abs(found / spot[0] - 1) > SPECTRUM_TOLERANCE:
        raise DatasheetError(
            f"noise spectrum at {corner}: {found:.3f} pA/rtHz at {frequency / 1e6:g} MHz, "
            f"but the noise bench gave {spot[0]:.3f}"
        )


# text

def number(value):
    return f"{value:.4g}"


def span(values):
    low, high = min(values), max(values)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def limit(row, key):
    return f"{row[key]:g}" if key in row else "-"


def grid(header, rows):
    table = [header, *rows]
    widths = [max(len(cells[column]) for cells in table) for column in range(len(header))]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"

    def line(cells):
        return "| " + " | ".join(cell.ljust(width) for cell, width in zip(cells, widths)) + " |"

    lines = [rule, line(header), rule.replace("-", "=")]
    for cells in rows:
        lines += [line(cells), rule]
    return lines


def titled(title, header, rows):
    return [f".. table:: {title}", ""] + ["   " + line for line in grid(header, rows)]


def first_line(run):
    return f".. Generated by {COMMAND} from the {run.label()}, corners {join(list(CORNERS))}."


def join(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def document(run, *blocks):
    lines = [first_line(run)]
    for block in blocks:
        lines += [""] + block
    return "\n".join(lines) + "\n"


def paragraph(text):
    return [text]


def code_table(run, config, maps, codes):
    header = ["Code", "CODE[4:0]"]
    for corner in CORNERS:
        header += [f"{corner} (MHz)", "step (%)"]
    rows = []
    for code in range(CODES):
        cells = [str(code), format(code, f"0{trim.BITS}b")]
        for corner in CORNERS:
            centres = maps[corner]
            mark = "*" if code == codes[corner] else ""
            cells.append(f"{centres[code] / 1e6:.4f}{mark}")
            cells.append(f"{(centres[code + 1] / centres[code] - 1) * 100:+.2f}" if code + 1 < CODES else "-")
        rows.append(cells)
    trimmed = join([f"{corner} code {codes[corner]}" for corner in CORNERS])
    return document(
        run,
        titled(f"Centre frequency by trim code at {config.trim_point()}", header, rows),
        paragraph(
            "The centre frequency is the geometric mean of the -3 dB edges of the transfer from IN to OUT, "
            "simulated at the trim point for every code. "
            f"An asterisk marks the code that the trim procedure picks at each corner ({trimmed}). "
            "The step is the relative change of the centre frequency to the next code."
        ),
    )


def expected_corners(row):
    if "corners" in row:
        return list(row["corners"])
    return [CORNERS[0]] if row.get("samples") else list(CORNERS)


def source(run, figure):
    if figure in MODEL_FIGURES:
        return MODEL_FIGURES[figure]
    bench = figure.split(".")[0]
    if bench in MODEL_BENCHES:
        return MODEL_BENCHES[bench]
    if not (run.spec / bench).is_dir():
        return "not run"
    netlists = sorted((run.spec / bench).glob("*/cells.spice"))
    if not netlists:
        return "no netlist in the run"
    return TRANSISTORS if EXTRACTED in netlists[0].read_text(errors="replace") else SCHEMATIC


def extraction(config):
    kind = config.cells.get("mcc", {}).get("parasitics")
    if kind not in PARASITICS:
        raise DatasheetError(
            f"the configuration gives the mcc parasitics {kind!r}, not one of {', '.join(PARASITICS)}"
        )
    return PARASITICS[kind]


def figure_text(reason):
    """Best figure of a pending reason, the part ahead of its first colon."""
    head, separator, _ = reason.partition(": ")
    return head if separator else reason


def row_order(run, config):
    names = [name for name in run.status if "/" not in name]
    names += [name for name in config.rows if name not in names]
    return names + [name for name in run.rows if name not in names]


def stretch_verdict(row, values):
    found = [value for corner in values.values() for value in corner]
    low, high = row.get("min", float("-inf")), row.get("max", float("inf"))
    return "met" if all(low <= value <= high for value in found) else "missed"


def characteristics(run, config, pending):
    header = ["Row", "Unit", "Source", *CORNERS, "Min", "Max", "Status"]
    rows, notes = [], []
    for name in row_order(run, config):
        row = config.rows.get(name, {})
        entry = run.rows.get(name, {"unit": "", "values": {}})
        figure = row.get("figure", "")
        reason = pending.get(f"{run.name}:spec:{name}") or run.items.get(name, {}).get("pending")
        values = entry["values"]
        covered = expected_corners(row) if row else list(values)

        # corner cells and status
        cells = []
        for corner in CORNERS:
            if corner in values:
                cells.append(span(values[corner]))
            else:
                cells.append("not run" if corner in covered else "-")
        status = run.status.get(name, "not judged")
        if not values:
            status = "not run"

            # a row whose bench is missing altogether is explained by the bench's own pending line
            reason = reason or pending.get(figure.split(".")[0])
            if not reason and not row.get("stretch"):
                raise DatasheetError(f"row {name} has no values in the run and is not on the pending list")
            notes.append([name, reason or "not measured in this run"])
        elif reason and status == "fail":
            status = "unmet"
            notes.append([name, figure_text(reason)])
        if row.get("stretch"):
            status = f"stretch, {stretch_verdict(row, values)}" if values else "stretch, not run"

        rows.append([
            name,
            row.get("unit", entry["unit"]),
            source(run, figure) if figure else "not in the configuration",
            *cells,
            limit(row, "min"),
            limit(row, "max"),
            status,
        ])

    corners = []
    for corner in CORNERS:
        setting = config.corners[corner]
        passives = ", ".join(f"{key} {setting[key]}" for key in ("res", "cap", "hbt") if key in setting)
        corners.append([
            corner,
            setting["process"],
            f"{float(setting['vdd']):g}",
            f"{float(setting['temp']):g}",
            passives or "typical",
        ])
    blocks = [
        titled("Corners", ["Corner", "Process", "VDD (V)", "Temperature (C)", "Passives"], corners),
        paragraph(
            "Every row is measured at the code that the trim procedure picks for the corner's process "
            f"at {config.trim_point()}. "
            "A range covers the supply and temperature combinations, the element capacitances or the mismatch "
            "samples of a corner. A dash marks a corner that the specification leaves out for the row."
        ),
        titled("Characteristics", header, rows),
        paragraph(
            f"The source \"{TRANSISTORS}\" means that the benches simulate the drawn core mcc from its "
            f"extraction ({extraction(config)}) and every other cell from its schematic. Stretch rows gate nothing."
        ),
    ]
    if notes:
        blocks.append(titled("Unmet and missing rows", ["Row", "Best figure or reason"], notes))
    return document(run, *blocks)


def noise_document(run, tables):
    order = [block for block, _, _ in tables[CORNERS[0]].blocks]
    for corner in CORNERS[1:]:
        order += [block for block, _, _ in tables[corner].blocks if block not in order]
    header = ["Block"]
    for corner in CORNERS:
        header += [f"{corner}, code {tables[corner].code}", "share (%)"]

    rows = []
    for block in order:
        cells = [block]
        for corner in CORNERS:
            found = {name: (density, share) for name, density, share in tables[corner].blocks}
            cells += [f"{found[block][0]:.3f}", f"{found[block][1]:.2f}"] if block in found else ["-", "-"]
        rows.append(cells)
    rows.append(["total"] + [cell for corner in CORNERS for cell in (f"{tables[corner].total:.3f}", "100.00")])

    closure = join([f"{tables[corner].closure:.2f}% ({corner})" for corner in CORNERS])
    text = [
        "Densities are in pA/rtHz, referred to the input through the transfer from IN to OUT, and the share "
        f"is of the output noise power. The listed devices account for {closure} of the output noise power."
    ]
    names = {block for table in tables.values() for block, _, _ in table.blocks}
    if "mcc other" in names and not names & {"VDTA1", "VDTA2"}:
        text.append("The extraction numbers the mcc's devices, so the whole mcc is the block \"mcc other\".")
    if "VDTA1 or VDTA2" in names:
        text.append("The ZN loads of both VDTAs share their nets (CPL, PB and VDD) in the extraction, so they form the "
                    "block \"VDTA1 or VDTA2\".")
    return document(
        run,
        titled(f"Input-referred noise by block at {noise_frequency(tables) / 1e6:g} MHz", header, rows),
        paragraph(" ".join(text)),
    )


def supply_document(run, config, codes):
    row = config.rows.get("supply")
    if row is None:
        raise DatasheetError("the configuration has no row supply")
    values = run.rows.get("supply", {}).get("values", {})
    covered = expected_corners(row)
    rows = []
    for corner in CORNERS:
        setting = config.corners[corner]
        if corner in values:
            cell = span(values[corner])
        elif corner in covered:
            raise DatasheetError(f"{run.spec / 'values.csv'}: no supply figure at {corner}")
        else:
            cell = "-"
        rows.append([
            corner,
            f"{float(setting['vdd']):g}",
            f"{float(setting['temp']):g}",
            str(codes[corner]),
            cell,
            limit(row, "max") if corner in covered else "-",
        ])
    text = (
        "The supply current of the whole macro is the average over a transient after power-up, "
        "at the corner's supply and temperature and its trimmed code."
    )
    if len(covered) < len(CORNERS):
        text += f" Only {join(covered)} is simulated, because {row.get('reason', 'the specification names no more')}."
    header = ["Corner", "VDD (V)", "Temperature (C)", "Code", "Supply current (mA)", "Max (mA)"]
    return document(run, titled("Supply current", header, rows), paragraph(text))


def logged_figures(log, names):
    if not log.is_file():
        raise DatasheetError(f"{log}: no such file")
    found = spice.figures(log.read_text(errors="replace"))
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{log}: no {', '.join(missing)}")
    return found


MODEL_COLUMNS = (
    ("fc_mhz", "fc, transistors (MHz)", "{:.4f}"),
    ("model_fc_mhz", "fc, model (MHz)", "{:.4f}"),
    ("fc_error_pct", "error (%)", "{:.2f}"),
    ("bw_mhz", "bw, transistors (MHz)", "{:.3f}"),
    ("model_bw_mhz", "bw, model (MHz)", "{:.3f}"),
    ("in_pa", "noise, transistors (pA/rtHz)", "{:.3f}"),
    ("model_in_pa", "noise, model (pA/rtHz)", "{:.3f}"),
)


def model_document(run, codes):
    rows = []
    for corner in CORNERS:
        found = logged_figures(run.spec / "model" / corner / "command.log", [name for name, _, _ in MODEL_COLUMNS])
        rows.append([corner, str(codes[corner])] + [style.format(found[name]) for name, _, style in MODEL_COLUMNS])
    coupling = []
    for corner in CORNERS:
        found = logged_figures(run.spec / "coupling" / corner / "command.log", ["k", "mutual_ratio", "lp_uh", "ls_uh"])
        coupling.append([corner, f"{found['lp_uh']:.2f}", f"{found['ls_uh']:.2f}", f"{found['k']:.3f}", f"{found['mutual_ratio']:.3f}"])
    text = (
        "The model bench runs the blocks of the model at the corner's supply and temperature and its trimmed code, "
        "and the transistors' ac and .noise runs at the same point. The centre frequency is the geometric mean of the "
        "-3 dB edges, and the noise is the input-referred density at 5 MHz."
    )
    return document(
        run,
        titled("Model against the transistors", ["Corner", "Code", *[title for _, title, _ in MODEL_COLUMNS]], rows),
        paragraph(text),
        titled("Two-port of the mcc from the model at code 16", ["Corner", "Lp (uH)", "Ls (uH)", "k", "M12 / M21"], coupling),
    )


YIELD_FIGURES = ("yield_pct", "draws", "out_of_range", "fc_mean_mhz", "fc_sigma_pct", "fc_low_mhz", "fc_high_mhz",
                 "nominal_code", "nominal_fc_mhz")


def worst_trim_error_pct(low_mhz, high_mhz, target_mhz=5.0):
    """The trimmed centre farthest from the target, as a signed error."""
    errors = [(value / target_mhz - 1) * 100 for value in (low_mhz, high_mhz)]
    return max(errors, key=abs)


def yield_document(run):
    folder = run.spec / "yield" / "tt"
    found = logged_figures(folder / "command.log", YIELD_FIGURES)
    mismatch = {name: value for name, value in found.items() if name.endswith("_mismatch_pct")}
    if len(mismatch) != 4:
        raise DatasheetError(f"{folder / 'command.log'}: {len(mismatch)} mismatch figures, expected 4")
    histogram = folder / "yield_codes.txt"
    if not histogram.is_file():
        raise DatasheetError(f"{histogram}: no such file")
    counts = []
    for line in histogram.read_text().splitlines()[2:]:
        words = line.split()
        if len(words) < 2 or not words[0].isdigit() or not words[1].isdigit():
            raise DatasheetError(f"{histogram}: not a code and a count: {line!r}")
        counts.append((int(words[0]), int(words[1])))
    if len(counts) != CODES or sum(count for _, count in counts) + int(found["out_of_range"]) != int(found["draws"]):
        raise DatasheetError(f"{histogram}: the counts do not add up to the {int(found['draws'])} draws")

    rows = [
        ["parts within 2% of 5.0 MHz after trim (%)", f"{found['yield_pct']:.1f}"],
        ["draws", f"{int(found['draws'])}"],
        ["out of the trim range", f"{int(found['out_of_range'])}"],
        ["trimmed fc, mean (MHz)", f"{found['fc_mean_mhz']:.4f}"],
        ["trimmed fc, standard deviation (%)", f"{found['fc_sigma_pct']:.2f}"],
        ["trimmed fc, lowest to highest (MHz)", f"{found['fc_low_mhz']:.4f} to {found['fc_high_mhz']:.4f}"],
        ["worst trimmed error against 5.0 MHz (%)", f"{worst_trim_error_pct(found['fc_low_mhz'], found['fc_high_mhz']):+.2f}"],
        ["typical part: code and fc (MHz)", f"{int(found['nominal_code'])}, {found['nominal_fc_mhz']:.4f}"],
    ]
    parts = {"vdta1_gms": "gmS1", "vdta2_gms": "gmS2", "c1": "C1", "c2": "C2"}
    rows += [[f"mismatch of {parts.get(name.removesuffix('_mismatch_pct'), name)}, sigma (%)", f"{value:.3f}"]
             for name, value in sorted(mismatch.items())]
    histogram_rows = [[str(code), str(count)] for code, count in counts if count]
    return document(
        run,
        titled("Trim yield of the model", ["Figure", "Value"], rows),
        titled("Trimmed codes of the model parts", ["Code", "Parts"], histogram_rows),
    )


def figures_document(run, config, codes, spectra):
    trimmed = join([f"{corner} code {codes[corner]}" for corner in CORNERS])
    captions = [
        (
            "response.png",
            "Transimpedance from IN to OUT at each corner's own supply and temperature and its trimmed code "
            f"({trimmed}), from the ac bench of the {run.label()}.",
        ),
        (
            "code-map.png",
            f"Centre frequency against the trim code at {config.trim_point()}, "
            f"trimmed codes marked and the fc_trim band shaded, from the codes bench of the {run.label()}.",
        ),
    ]
    if spectra:
        captions.append((
            "noise.png",
            "Input-referred noise current density at each corner's own supply and temperature and its trimmed "
            "code, from a .noise sweep (benches/noise_spectrum.sp) on the noise bench's models and cells "
            f"of the {run.label()}.",
        ))
    blocks = [[f".. figure:: {name}", "", f"   {caption}"] for name, caption in captions]
    return document(run, *blocks)


# plots

def new_plot():
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    return figure, axes


def save(figure, run, path):
    figure.text(0.99, 0.01, run.label(), ha="right", va="bottom", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)


def frequency_axis(axes):
    axes.set_xlim(*PLOT_MHZ)
    axes.set_xticks(FREQUENCY_TICKS, [f"{tick:g}" for tick in FREQUENCY_TICKS])
    axes.set_xticks([], minor=True)
    axes.set_xlabel("frequency (MHz)")


def clipped(path, freq, values):
    low, high = PLOT_MHZ
    if freq[0] > low * 1e6 * (1 + REACH) or freq[-1] < high * 1e6 * (1 - REACH):
        raise DatasheetError(
            f"{path}: the sweep {freq[0]:g} to {freq[-1]:g} Hz does not cover {low:g} to {high:g} MHz"
        )
    keep = (freq >= low * 1e6 * (1 - REACH)) & (freq <= high * 1e6 * (1 + REACH))
    return freq[keep] / 1e6, values[keep]


def corner_label(config, corner, code):
    setting = config.corners[corner]
    return f"{corner}, {float(setting['vdd']):g} V, {float(setting['temp']):g} C, code {code}"


def plot_response(run, config, codes, sweeps, path):
    figure, axes = new_plot()
    for corner in CORNERS:
        source_path, (freq, magnitude) = sweeps[corner]
        mhz, values = clipped(source_path, freq, magnitude)
        label = corner_label(config, corner, codes[corner])
        axes.semilogx(mhz, 20 * np.log10(values), color=COLOURS[corner], label=label)
    frequency_axis(axes)
    axes.set_ylabel("|OUT / IN| (dBOhm)")
    axes.set_title("Transimpedance at each corner's supply, temperature and trimmed code")
    axes.legend(loc="lower center")
    save(figure, run, path)


def plot_code_map(run, config, codes, maps, path):
    fc_trim = config.rows.get(TRIM_ROW, {})
    if "min" not in fc_trim or "max" not in fc_trim:
        raise DatasheetError(f"the configuration has no row {TRIM_ROW} with min and max")
    figure, axes = new_plot()
    band = f"{TRIM_ROW}, {fc_trim['min']:g} to {fc_trim['max']:g} MHz"
    axes.axhspan(fc_trim["min"], fc_trim["max"], color="0.85", label=band)
    for corner in CORNERS:
        centres = np.array(maps[corner]) / 1e6
        code = codes[corner]
        axes.plot(range(CODES), centres, marker=".", color=COLOURS[corner], label=corner)
        axes.plot(code, centres[code], marker="o", markersize=9, fillstyle="none", color=COLOURS[corner])
        axes.annotate(
            f"{code}", (code, centres[code]), textcoords="offset points", xytext=(6, -12), color=COLOURS[corner]
        )
    axes.set_xlim(-0.5, CODES - 0.5)
    axes.set_xlabel("trim code")
    axes.set_ylabel("centre frequency (MHz)")
    axes.set_title(f"Centre frequency by code at {config.trim_point()}, trimmed codes circled")
    axes.legend(loc="upper left")
    save(figure, run, path)


def plot_noise(run, config, codes, spectra, frequency, path):
    figure, axes = new_plot()
    for corner in CORNERS:
        freq, density = spectra[corner]
        mhz, values = clipped(f"noise spectrum at {corner}", freq, density)
        axes.semilogx(mhz, values, color=COLOURS[corner], label=corner_label(config, corner, codes[corner]))
        spot = run.rows["noise"]["values"][corner][0]
        axes.plot(frequency / 1e6, spot, marker="o", fillstyle="none", color=COLOURS[corner])
    frequency_axis(axes)
    axes.set_yscale("log")
    axes.yaxis.set_major_locator(matplotlib.ticker.LogLocator(subs=(1, 2, 5)))
    axes.yaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axes.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_ylabel("input-referred noise (pA/rtHz)")
    axes.set_title(f"Input-referred noise current, noise bench figures at {frequency / 1e6:g} MHz circled")
    axes.legend(loc="upper center")
    save(figure, run, path)


# generation

def generate(run_folder, out, config_path, pending_path, work, spectrum=True):
    run = load_run(run_folder)
    config = load_config(config_path)
    pending = load_pending(pending_path)
    codes = trimmed_codes(run)

    # everything is read and checked before any output is written
    maps = {corner: code_map(run, corner) for corner in CORNERS}
    sweeps = {}
    for corner in CORNERS:
        check_code(run, "ac", corner, codes[corner])
        path = run.spec / "ac" / corner / "ac" / "ac.txt"
        sweeps[corner] = (path, response(path))
    tables = {}
    for corner in CORNERS:
        check_code(run, "noise", corner, codes[corner])
        tables[corner] = read_noise_table(run.spec / "noise" / corner / "noise_table.txt", corner, codes[corner])
    frequency = noise_frequency(tables)
    texts = {
        "code_table.rst": code_table(run, config, maps, codes),
        "characteristics.rst": characteristics(run, config, pending),
        "noise_table.rst": noise_document(run, tables),
        "supply_table.rst": supply_document(run, config, codes),
        "model_table.rst": model_document(run, codes),
        "yield.rst": yield_document(run),
    }

    spectra = {}
    if spectrum:
        for corner in CORNERS:
            spectra[corner] = noise_spectrum(run, config, corner, codes[corner], work)
            check_spectrum(run, corner, *spectra[corner], frequency)
            print(f"datasheet: noise spectrum at {corner}, code {codes[corner]}", file=sys.stderr)
    else:
        print("datasheet: noise spectrum skipped (--no-spectrum), so noise.png is not written", file=sys.stderr)
    texts["figures.rst"] = figures_document(run, config, codes, spectra)

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (out / name).write_text(text)
    plot_response(run, config, codes, sweeps, out / "response.png")
    plot_code_map(run, config, codes, maps, out / "code-map.png")
    written = [*texts, "response.png", "code-map.png"]
    if spectra:
        plot_noise(run, config, codes, spectra, frequency, out / "noise.png")
        written.append("noise.png")
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m shaper.datasheet", description="Tables and plots of the datasheet from a sign-off run."
    )
    parser.add_argument("run", help="folder of a finished signoff run of signoff/shaper.toml")
    parser.add_argument("--out", default=str(spice.ROOT / "doc"), help="output folder (default doc/)")
    parser.add_argument("--config", default=str(spice.ROOT / "signoff" / "shaper.toml"))
    parser.add_argument("--pending", default=str(spice.ROOT / "signoff" / "pending"))
    parser.add_argument(
        "--work", default=str(spice.ROOT / "build" / "datasheet"), help="folder of the noise spectrum runs"
    )
    parser.add_argument("--no-spectrum", action="store_true", help="leave out the ngspice noise sweep and noise.png")
    arguments = parser.parse_args(argv)

    try:
        written = generate(
            arguments.run,
            arguments.out,
            arguments.config,
            arguments.pending,
            arguments.work,
            spectrum=not arguments.no_spectrum,
        )
    except (ValueError, RuntimeError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {', '.join(written)}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
