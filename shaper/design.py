"""Design points of the filter, searched in the model over the parameter sets of several corners."""

import argparse
import itertools
import math
import sys
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import model
from .band import BandError
from .trim import TONE_HIGH_HZ, TONE_LOW_HZ, difference_db

TARGET_HZ = 5e6
REJECTION_HZ = 1e6
SWEEP_HZ = np.geomspace(1e6, 20e6, 401)
SCALES = np.geomspace(0.2, 5.0, 41)
OWN_CONDUCTANCES = ("xp", "zp", "return")


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    """Terminations, coupling and drive, at the typical R and C of the kit; a drive capacitor of 0 drives PORT1
    through damping_ohm in series, otherwise damping_ohm goes from PORT1 to AC ground."""
    drive_f: float
    damping_ohm: float
    primary_f: float
    secondary_f: float
    secondary_ohm: float
    coupling_ohm: float
    losses: float = 1.0


def scale_factors(values, reference):
    """R and C of a parameter set against the reference set, from its coupling legs and C1."""
    return reference["coupling_g_s"] / values["coupling_g_s"], values["c1_f"] / reference["c1_f"]


def with_losses(values, factor):
    """The VDTAs' own port conductances scaled by factor: 0 removes them, 1 leaves them as measured."""
    if factor < 0:
        raise DesignError(f"loss factor {factor:g} is negative")
    changed = dict(values)
    for vdta in model.CONNECTIONS:
        for port in OWN_CONDUCTANCES:
            changed[f"{vdta}_{port}_g_s"] *= factor
    return changed


def apply(values, reference, point):
    """The parameter set with the point's passives, each moved by the set's own R and C against the reference."""
    resistance, capacitance = scale_factors(values, reference)
    changed = with_losses(values, point.losses)
    changed.update(
        cs_f=point.secondary_f * capacitance,
        rs_ohm=point.secondary_ohm * resistance,
        coupling_g_s=1 / (point.coupling_ohm * resistance),
    )
    if point.drive_f > 0:
        changed.update(front_r_ohm=values["front_r_ohm"] if values["front_c_f"] > 0 else 1.0,
                       front_c_f=point.drive_f * capacitance,
                       cp_f=(point.primary_f - point.drive_f) * capacitance,
                       damping_g_s=1 / (point.damping_ohm * resistance))
    else:
        changed.update(front_r_ohm=point.damping_ohm * resistance, front_c_f=0.0,
                       cp_f=point.primary_f * capacitance, damping_g_s=0.0)
    return model.check(changed, "design point")


def with_gms(values, scale):
    changed = dict(values)
    for vdta in model.CONNECTIONS:
        changed[f"{vdta}_gms_s"] *= scale
    return changed


def tone_difference_db(values, scale):
    return difference_db(*model.levels(with_gms(values, scale), [TONE_LOW_HZ, TONE_HIGH_HZ]))


def equal_level_scale(values, scales=SCALES):
    """The factor on both gmS at which the trim tones come out equal, the trim procedure made continuous.

    A rippled passband can level the tones at more than one factor, and a point like that has no single trim."""
    differences = [tone_difference_db(values, scale) for scale in scales]
    roots = [brentq(lambda scale: tone_difference_db(values, scale), low, high, xtol=1e-9)
             for low, high, first, second in zip(scales, scales[1:], differences, differences[1:])
             if first > 0 >= second]
    if len(roots) != 1:
        raise DesignError(f"the trim tones level at {len(roots)} gmS factors between {scales[0]:g} and {scales[-1]:g}")
    return roots[0]


def figures(values):
    """The trimmed response: the equal-level gmS factor, the centre's offset from 5.0 MHz, the band, PORT2 over
    the TIA's output at 5 MHz and the response at 1 MHz under the passband peak."""
    scale = equal_level_scale(values)
    trimmed = with_gms(values, scale)
    band = model.band(trimmed, SWEEP_HZ)
    nodes, tia = model.node_voltages(trimmed, [TARGET_HZ])
    low = np.abs(model.transfer(trimmed, [REJECTION_HZ]))[0]
    return {
        "gms_scale": scale,
        "offset_pct": (band.fc / TARGET_HZ - 1) * 100,
        "bw_mhz": band.bw / 1e6,
        "ripple_db": band.ripple_db,
        "port2_over_tia": abs(nodes[0, model.INDEX["port2"]] / tia[0]),
        "rejection_db": 20 * math.log10(low / band.zt),
        "zt_dbohm": band.zt_dbohm,
        "k": model.inductances(trimmed)["k"],
    }


def evaluate(point, sets, reference):
    return {name: figures(apply(values, reference, point)) for name, values in sets.items()}


@dataclass(frozen=True)
class Limits:
    bw_low_mhz: float = 2.8
    bw_high_mhz: float = 3.2
    ripple_db: float = 1.0
    port2_over_tia: float = 0.55


def worst_offset(rows):
    return max(abs(row["offset_pct"]) for row in rows.values())


def feasible(rows, limits):
    return all(limits.bw_low_mhz <= row["bw_mhz"] <= limits.bw_high_mhz and row["ripple_db"] <= limits.ripple_db
               and row["port2_over_tia"] >= limits.port2_over_tia for row in rows.values())


def tuned_secondary(point, values, reference, low_f, high_f, steps=32):
    """The secondary capacitances between low_f and high_f at which the trimmed centre of one set sits on 5.0 MHz."""
    def offset(capacitance):
        return figures(apply(values, reference, replace(point, secondary_f=capacitance)))["offset_pct"]

    grid = np.linspace(low_f, high_f, steps)
    found = []
    for first, second in zip(grid, grid[1:]):
        try:
            a, b = offset(first), offset(second)
        except (DesignError, BandError):
            continue
        if a * b <= 0 and abs(a - b) < 3:
            found.append(brentq(offset, first, second, xtol=1e-16))
    return found


def search(sets, reference, grid, limits=Limits(), tune=("tt", 10e-12, 26e-12)):
    """Every combination of the grid, its secondary tuned to centre the set named in tune, ranked by the worst offset
    over the sets among the points that meet the limits at every set."""
    name, low_f, high_f = tune
    names = list(grid)
    ranked = []
    for combination in itertools.product(*(grid[key] for key in names)):
        base = Point(**dict(zip(names, combination)), secondary_f=low_f)
        for capacitance in tuned_secondary(base, sets[name], reference, low_f, high_f):
            point = replace(base, secondary_f=capacitance)
            try:
                rows = evaluate(point, sets, reference)
            except (DesignError, BandError):
                continue
            if feasible(rows, limits):
                ranked.append((worst_offset(rows), point, rows))
    ranked.sort(key=lambda item: item[0])
    return ranked


def format_rows(rows):
    lines = ["| Set | gmS factor | Offset (%) | Bandwidth (MHz) | Ripple (dB) | PORT2 / TIA | 1 MHz (dB) | k |",
             "|---|---|---|---|---|---|---|---|"]
    for name, row in rows.items():
        lines.append(f"| {name} | {row['gms_scale']:.3f} | {row['offset_pct']:+.2f} | {row['bw_mhz']:.2f} | {row['ripple_db']:.2f} "
                     f"| {row['port2_over_tia']:.2f} | {row['rejection_db']:.1f} | {row['k']:.3f} |")
    return "\n".join(lines)


def read_sets(paths):
    sets = {}
    for path in paths:
        name, _, file = path.partition("=")
        if not file:
            raise DesignError(f"{path}: give each parameter set as NAME=FILE")
        sets[name] = model.read_parameters(file)
    if "tt" not in sets:
        raise DesignError("no set named tt, which the R and C of the others are taken against")
    return sets


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m shaper.design", description="Design points of the filter over parameter sets.")
    parser.add_argument("sets", nargs="+", help="NAME=FILE parameter files of the model bench, one of them named tt")
    parser.add_argument("--point", help="a point as name=value pairs separated by commas, in ohm and farad")
    parser.add_argument("--as-built", action="store_true", help="the sets as they are, with no point applied")
    parser.add_argument("--losses", type=float, help="scale of the VDTAs' own port conductances")
    arguments = parser.parse_args(argv)
    try:
        sets = read_sets(arguments.sets)
        if arguments.as_built:
            factor = 1.0 if arguments.losses is None else arguments.losses
            rows = {name: figures(with_losses(values, factor)) for name, values in sets.items()}
        else:
            if not arguments.point:
                raise DesignError("give --point or --as-built")
            fields = dict(item.split("=") for item in arguments.point.split(","))
            point = Point(**{key: float(value) for key, value in fields.items()})
            if arguments.losses is not None:
                point = replace(point, losses=arguments.losses)
            print(" ".join(f"{key}={value:g}" for key, value in asdict(point).items()))
            rows = evaluate(point, sets, sets["tt"])
    except (DesignError, BandError, model.ParameterError, ValueError, TypeError) as error:
        print(f"design: {error}", file=sys.stderr)
        return 1
    print(format_rows(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
