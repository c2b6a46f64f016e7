import math
import re
from dataclasses import dataclass

import numpy as np

from . import model, trim

TARGET_HZ = 5.0e6
WINDOW = 0.02
SEED = 1
DRAWS = 2000
MISMATCH_SAMPLES = 20

# process points of the block runs, each a library section of the kit at 1.2 V and 27 C
POINTS = {
    "tt": {},
    "mos_ss": {"mos": "ss"},
    "mos_ff": {"mos": "ff"},
    "res_wcs": {"res": "wcs"},
    "cap_wcs": {"cap": "wcs"},
}

# corner libraries sit at 3 sigma, and R and C spread +-10% at 3 sigma
CORNER_SIGMAS = 3.0

# tester: relative level error between the two tones, readout included
TESTER_DB = 0.05

MISMATCHED = ("vdta1_gms_s", "vdta2_gms_s", "c1_f", "c2_f")

LIBRARIES = {
    "mos": (r"cornerMOS[lh]v\.lib", "mos_tt"),
    "res": (r"cornerRES\.lib", "res_typ"),
    "cap": (r"cornerCAP\.lib", "cap_typ"),
}


class HeaderError(ValueError):
    pass


def derived_header(text, mos=None, res=None, cap=None, mismatch=False, seed=None):
    """The typical header with other sections of the kit's corner libraries, or their mismatch sections and a seed."""
    lines = text.splitlines()
    choices = {"mos": mos, "res": res, "cap": cap}
    for kind, (library, typical) in LIBRARIES.items():
        pattern = re.compile(rf"^(\.lib\s+\S*{library}\s+){typical}\s*$", re.IGNORECASE)
        hits = [index for index, line in enumerate(lines) if pattern.match(line)]
        if not hits:
            raise HeaderError(f"the header has no typical {kind} section ({typical})")
        section = typical if choices[kind] is None else f"{kind}_{choices[kind]}"
        if mismatch:
            section += "_mismatch"
        for index in hits:
            lines[index] = pattern.sub(rf"\g<1>{section}", lines[index])
    if seed is not None:
        seeds = [index for index, line in enumerate(lines) if re.match(r"^\.option\s.*\bseed=\d+", line, re.IGNORECASE)]
        if not seeds:
            raise HeaderError("the header sets no seed")
        for index in seeds:
            lines[index] = re.sub(r"\bseed=\d+", f"seed={seed}", lines[index])
    return "\n".join(lines) + "\n"


# every corner library of the kit that a header loads, and the section that a corner takes from it
CORNER_LIBRARIES = {
    "MOSlv": lambda corner: f"mos_{corner['process']}",
    "MOShv": lambda corner: f"mos_{corner['process']}",
    "RES": lambda corner: f"res_{corner.get('res', 'typ')}",
    "CAP": lambda corner: f"cap_{corner.get('cap', 'typ')}",
    "HBT": lambda corner: f"hbt_{corner.get('hbt', 'typ')}",
    "DIO": lambda corner: f"dio_{corner['process'] if corner['process'] in ('ss', 'ff') else 'tt'}",
}


def corner_header(text, corner):
    """A header of any corner with the kit's sections of another, CORNER as signoff/shaper.limits.toml gives it.

    A mismatch section stays a mismatch section, and the diode library, which has none, follows the MOS process
    as the sign-off tool's own headers do."""
    lines = text.splitlines()
    for library, section_of in CORNER_LIBRARIES.items():
        pattern = re.compile(rf"^(\.lib\s+\S*corner{library}\.lib\s+)(\w+?)(_mismatch)?\s*$", re.IGNORECASE)
        hits = [index for index, line in enumerate(lines) if pattern.match(line)]
        if not hits:
            raise HeaderError(f"the header loads no section of corner{library}.lib")
        for index in hits:
            suffix = pattern.match(lines[index]).group(3) or ""
            lines[index] = pattern.sub(lambda match: f"{match.group(1)}{section_of(corner)}{suffix}", lines[index])

    # the corner's own temperature and supply, where the header states them
    for index, line in enumerate(lines):
        if "temp" in corner and re.match(r"^\.temp\s", line, re.IGNORECASE):
            lines[index] = f".temp {float(corner['temp']):g}"
        if "vdd" in corner and re.match(r"^\.param\s+vdd\s*=", line, re.IGNORECASE):
            lines[index] = f".param vdd={float(corner['vdd']):g}"
    return "\n".join(lines) + "\n"


@dataclass
class Spread:
    """Parameter sets at every code for each process point, and the mismatch of the matched parts."""
    names: list
    points: dict
    mismatch: dict

    def __post_init__(self):
        missing = [point for point in POINTS if point not in self.points]
        if missing:
            raise ValueError(f"no parameters for {', '.join(missing)}")
        shapes = {point: array.shape for point, array in self.points.items()}
        if len(set(shapes.values())) != 1:
            raise ValueError(f"process points differ in shape: {shapes}")
        unknown = [name for name in self.mismatch if name not in MISMATCHED]
        if unknown:
            raise ValueError(f"no mismatch is drawn for {', '.join(unknown)}")

    @property
    def codes(self):
        return self.points["tt"].shape[0]

    def table(self, mos, resistance, capacitance, mismatch=None):
        """Parameters at every code, as an array of codes by names, for process spreads in sigmas."""
        typical = self.points["tt"]
        corner = self.points["mos_ff"] if mos > 0 else self.points["mos_ss"]
        values = typical + (corner - typical) * abs(mos) / CORNER_SIGMAS
        values = values + (self.points["res_wcs"] - typical) * resistance / CORNER_SIGMAS
        values = values + (self.points["cap_wcs"] - typical) * capacitance / CORNER_SIGMAS
        for name, sigmas in (mismatch or {}).items():
            values[:, self.names.index(name)] *= 1 + self.mismatch.get(name, 0.0) * sigmas
        return values

    def draw(self, generator):
        """One part: global spreads of MOS, R and C, then the mismatch of the matched parts."""
        mos, resistance, capacitance = generator.standard_normal(3)
        return self.table(mos, resistance, capacitance, {name: generator.standard_normal() for name in MISMATCHED})

    def save(self, path):
        np.savez(path, names=np.array(self.names), mismatch_names=np.array(list(self.mismatch)),
                 mismatch=np.array(list(self.mismatch.values())), **{f"point_{name}": array for name, array in self.points.items()})

    @classmethod
    def load(cls, path):
        try:
            data = np.load(path)
            points = {name: data[f"point_{name}"] for name in POINTS}
            mismatch = dict(zip(data["mismatch_names"].tolist(), data["mismatch"].tolist()))
            return cls(data["names"].tolist(), points, mismatch)
        except (OSError, KeyError, ValueError) as error:
            raise ValueError(f"{path}: not a saved spread ({error})") from None


def as_values(names, row):
    return dict(zip(names, (float(value) for value in row)))


@dataclass(frozen=True)
class Outcome:
    code: int
    fc: float
    out_of_range: bool


def trim_part(names, table, generator, tester_db=TESTER_DB):
    """The tester's search on one part, each reading off by the tester's relative error."""
    def measure(code):
        low, high = model.levels(as_values(names, table[code]), [trim.TONE_LOW_HZ, trim.TONE_HIGH_HZ])
        error = generator.standard_normal() * tester_db / CORNER_SIGMAS
        return low * 10 ** (error / 20), high

    try:
        code = trim.search(measure).code
    except trim.OutOfRangeError:
        return Outcome(-1, math.nan, True)
    return Outcome(code, model.band(as_values(names, table[code])).fc, False)


def run(spread, draws=DRAWS, seed=SEED):
    """Yield of the trim over DRAWS parts from one seed, counted, with the trimmed centres and codes."""
    if draws < 1:
        raise ValueError("at least one draw is needed")
    generator = np.random.default_rng(seed)
    outcomes = []
    for _ in range(draws):
        table = spread.draw(generator)
        outcomes.append(trim_part(spread.names, table, generator))
    return outcomes


def summary(outcomes, codes=32):
    trimmed = np.array([outcome.fc for outcome in outcomes if not outcome.out_of_range])
    within = np.abs(trimmed / TARGET_HZ - 1) <= WINDOW
    histogram = [sum(1 for outcome in outcomes if outcome.code == code) for code in range(codes)]
    figures = {
        "yield_pct": 100 * int(np.sum(within)) / len(outcomes),
        "draws": len(outcomes),
        "out_of_range": sum(1 for outcome in outcomes if outcome.out_of_range),
    }
    if len(trimmed):
        figures.update(
            fc_mean_mhz=float(np.mean(trimmed)) / 1e6,
            fc_sigma_pct=float(np.std(trimmed) / np.mean(trimmed)) * 100,
            fc_low_mhz=float(np.min(trimmed)) / 1e6,
            fc_high_mhz=float(np.max(trimmed)) / 1e6,
        )
    return figures, histogram


def format_histogram(histogram):
    peak = max(histogram) or 1
    lines = ["code  parts"]
    for code, count in enumerate(histogram):
        lines.append(f"{code:4d}  {count:5d}  {'#' * round(40 * count / peak)}")
    return "\n".join(lines)
