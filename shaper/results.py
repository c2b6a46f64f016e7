"""Results table of a sign-off run, per corner, from the tool's spec/values.csv and report.json."""

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "slow", "fast")
STRETCH = re.compile(r"^stretch row (\S+), (met|missed)\b")
ROOT = Path(__file__).resolve().parents[1]

# what a row's figure was simulated on, where it is not the whole shaper's transistors
EXTRACTED = "mcc, extracted by Magic"
MODEL_SOURCES = {
    "model.fc_error_pct": "model against extracted core",
    "model.cap_ratio": "port deck of the model bench, extracted core",
    "model.pole_ratio": "port deck of the model bench, extracted core",
    "coupling.mutual_ratio": "model of the extracted core",
    "yield.yield_pct": "model",
}


def load(run_folder):
    folder = Path(run_folder)
    values = folder / "spec" / "values.csv"
    report = folder / "report.json"
    for path in (values, report):
        if not path.is_file():
            raise ValueError(f"{path}: no such file")
    rows = {}
    with values.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise ValueError(f"{values}: not a values table")
        for record in reader:
            corner = record["where"].split()[0]
            try:
                value = float(record["value"])
            except ValueError as error:
                raise ValueError(f"{values}: row {record['row']}: {record['value']!r} is no number") from error
            entry = rows.setdefault(record["row"], {"unit": record["unit"], "values": {}})
            entry["values"].setdefault(corner, []).append(value)
    spec = json.loads(report.read_text())["checks"]["spec"]
    status = {item["name"]: item["status"] for item in spec["items"]}

    # stretch rows gate nothing, so the tool gives them a note instead of an item
    for note in spec.get("notes", []):
        match = STRETCH.match(note)
        if match:
            status[match.group(1)] = f"stretch, {match.group(2)}"
    return rows, status


def row_figures(config):
    """Each row's figure, from a configuration and the files it includes."""
    figures = {}

    def read(path):
        if not path.is_file():
            raise ValueError(f"{path}: no such file")
        data = tomllib.loads(path.read_text())
        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            read(ROOT / include)
        figures.update({row["name"]: row["figure"] for row in data.get("spec", [])})

    read(Path(config))
    return figures


def sources(run_folder, figures):
    """What each row was simulated on: a model, the port deck, or the netlist its bench's first run read."""
    found = {}
    for name, figure in figures.items():
        bench = figure.split(".")[0]
        netlists = sorted((Path(run_folder) / "spec" / bench).glob("*/cells.spice"))
        if figure in MODEL_SOURCES:
            found[name] = MODEL_SOURCES[figure]
        elif not netlists:
            found[name] = "not run"
        else:
            found[name] = "extracted core" if EXTRACTED in netlists[0].read_text(errors="replace") else "schematic"
    return found


def _cell(values):
    if not values:
        return "-"
    low, high = min(values), max(values)
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


def table(rows, status, order, origins=None):
    if origins is None:
        lines = ["| Row | Unit | tt | slow | fast | Status |", "|---|---|---|---|---|---|"]
    else:
        lines = ["| Row | Unit | Source | tt | slow | fast | Status |", "|---|---|---|---|---|---|---|"]
    for name in order:
        entry = rows.get(name, {"unit": "", "values": {}})
        cells = [_cell(entry["values"].get(corner, [])) for corner in CORNERS]
        if origins is not None:
            cells.insert(0, origins.get(name, "not in the configuration"))
        lines.append(f"| {name} | {entry['unit']} | " + " | ".join(cells) + f" | {status.get(name, 'not run')} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m shaper.results")
    parser.add_argument("run", help="the run folder, e.g. build/signoff/shaper")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "shaper.toml"), help="the run's configuration")
    arguments = parser.parse_args(argv)
    try:
        rows, status = load(arguments.run)
        origins = sources(arguments.run, row_figures(arguments.config))
    except (ValueError, KeyError, json.JSONDecodeError, tomllib.TOMLDecodeError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    order = list(status) + [name for name in rows if name not in status]
    print(table(rows, status, order, origins))
    return 0


if __name__ == "__main__":
    sys.exit(main())
