import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OSDI = ("psp103.osdi", "r3_cmc.osdi")

FIGURE = re.compile(r"^\s*([^\s=]+)\s*=\s*([^\s,]+)")
MEASURE_ERROR = re.compile(r"^\s*error:\s*measure\s+(\S+)", re.IGNORECASE)
MEASURE_FAILED = re.compile(r"^\s*\.?meas(?:ure)?\s+\S+\s+(\S+)\s.*\bfailed\b", re.IGNORECASE)
ERROR = re.compile(r"\berror\b", re.IGNORECASE)
FAILURES = (
    "simulation interrupted",
    "no simulations run",
    "timestep too small",
    "is not available or has zero length",
)

# ngspice's resource report ends with "Stack = 0 bytes.", which is no figure
NOT_FIGURES = {"Stack"}


class SpiceError(RuntimeError):
    pass


def _path_text(path):
    text = str(Path(path).resolve())
    return f'"{text}"' if re.search(r"\s", text) else text


def _value_text(value):
    if isinstance(value, bool):
        return str(int(value))
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return repr(value)
    return str(value)


def compose(deck_path, header=None, netlist=None, overrides=(), params=None):
    """Deck text with the header, overrides and netlist ahead of the body and the parameters after it."""
    lines = Path(deck_path).read_text().splitlines()
    if not lines:
        raise SpiceError(f"{deck_path}: the deck is empty")
    title, body = lines[0], lines[1:]
    for index, line in enumerate(body):
        if re.fullmatch(r"\s*\.end\s*", line, re.IGNORECASE):
            body = body[:index]
            break

    text = [title]
    if header is not None:
        text.append(f".include {_path_text(header)}")
    text.extend(overrides)
    if netlist is not None:
        text.append(f".include {_path_text(netlist)}")
    text.extend(body)
    for name, value in (params or {}).items():
        text.append(f".param {name}={_value_text(value)}")
    text.append(".end")
    return "\n".join(text) + "\n"


def spiceinit(root=ROOT):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]

    # a model library the machine lacks is left out, to let ideal decks run without the kit
    for name in OSDI:
        library = pdk / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi" / name
        if library.is_file():
            lines.append(f"osdi {library}")
    lines.append(f"setcs sourcepath = ( $sourcepath '{Path(root).resolve()}' )")
    return "\n".join(lines) + "\n"


def figures(log_text):
    """The first number after each 'name =' in an ngspice log."""
    found = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) in NOT_FIGURES:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        found[match.group(1)] = value
    return found


def failures(log_text, allow=()):
    """Log lines that void a run, leaving out failed measurements named in allow."""
    allowed = {name.lower() for name in allow}
    found = []
    for line in log_text.splitlines():
        measure = MEASURE_ERROR.match(line) or MEASURE_FAILED.match(line)
        if measure:
            if measure.group(1).lower() not in allowed:
                found.append(line.strip())
            continue
        lower = line.lower()
        if ERROR.search(line) or any(failure in lower for failure in FAILURES):
            found.append(line.strip())
    return found


def run(text, folder, allow=(), root=ROOT):
    """Run one deck in its own folder and return the figures it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(root))
    (folder / "deck.sp").write_text(text)
    log = folder / "run.log"
    diagnostics = folder / "run.err"

    # stderr goes to a file of its own, because its unbuffered notes would split the printed figures
    with open(log, "w") as output, open(diagnostics, "w") as errors:
        status = subprocess.run(
            ["ngspice", "-b", "deck.sp"],
            cwd=folder,
            stdin=subprocess.DEVNULL,
            stdout=output,
            stderr=errors,
        ).returncode
    log_text = log.read_text(errors="replace")
    error_text = diagnostics.read_text(errors="replace")

    problems = failures(error_text + "\n" + log_text, allow)
    if status != 0:
        shown = problems or [line.strip() for line in (error_text + "\n" + log_text).splitlines() if line.strip()][:6]
        raise SpiceError(f"{log}: ngspice exited with {status}: " + "; ".join(shown[:6]))
    if problems:
        raise SpiceError(f"{log}: " + "; ".join(problems[:6]))

    found = figures(log_text)
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise SpiceError(f"{log}: non-finite figures {', '.join(bad)}")
    return found
