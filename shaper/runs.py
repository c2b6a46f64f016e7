import math
import re
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (.*?)\s*$")


class RunError(ValueError):
    pass


@dataclass
class Run:
    bench: str
    corner: str
    folder: Path
    figures: dict
    finished: datetime


def read_figures(log):
    """The 'name = number' lines that a command bench printed into its log."""
    log = Path(log)
    if not log.is_file():
        raise RunError(f"{log}: no such file")
    found = {}
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), start=1):
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise RunError(f"{log}, line {number}: {name} is no number: {text!r}") from None
        if not math.isfinite(value):
            raise RunError(f"{log}, line {number}: {name} is not finite")
        if name in found:
            raise RunError(f"{log}, line {number}: {name} is given twice")
        found[name] = value
    if not found:
        raise RunError(f"{log}: no figures")
    return found


def run_folder(runs, bench, corner):
    """Folder of one bench at one corner below RUNS, which holds one signoff sim --out folder per call."""
    pattern = f"*/spec/{bench}/{corner}"
    found = [folder for folder in sorted(Path(runs).glob(pattern)) if folder.is_dir()]
    if len(found) > 1:
        raise RunError(f"{runs}: {bench} at {corner} was run in {len(found)} folders")
    return found[0] if found else Path(runs) / pattern


def load_run(runs, bench, corner, names=()):
    """Figures of one run and the time its log was written; every name in NAMES must be among them."""
    folder = run_folder(runs, bench, corner)
    log = folder / "command.log"
    figures = read_figures(log)
    missing = [name for name in names if name not in figures]
    if missing:
        raise RunError(f"{log}: no {', '.join(missing)}")
    return Run(bench, corner, folder, figures, datetime.fromtimestamp(log.stat().st_mtime, timezone.utc))


def newest(runs):
    return max(run.finished for run in runs)
