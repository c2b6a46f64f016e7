"""Distortion budget by stage: the harmonics that each stage makes at its full-scale swings, carried to OUT through the model."""

import cmath
import math

import numpy as np

from . import model
from .sweep import read_sweep
from .waveform import PERIODS, harmonic_phasors

ORDERS = (2, 3)
STAGES = ("tia", "gmf1", "gms1", "gmf2", "gms2", "buffer")
QUADS = {"gms1": "quad1", "gms2": "quad2"}

# nodes of the thd deck's record, all at the shaper's level
NODES = {
    "port1": "v(xdut.port1)",
    "port2": "v(xdut.port2)",
    "cn1": "v(xdut.cn1)",
    "cn2": "v(xdut.cn2)",
    "cpl": "v(xdut.cpl)",
    "tia": "v(xdut.tia)",
    "out": "v(out)",
}
OUTPUT_NODES = {"gms1": "cn1", "gms2": "cn2"}


class BudgetError(ValueError):
    pass


def read_harmonics(path, columns, tone, periods=PERIODS, orders=max(ORDERS)):
    """Level and harmonic phasors of each named column of one wrdata record, over its last whole periods."""
    return {key: harmonic_phasors(*_column(path, column), tone, orders, periods) for key, column in columns.items()}


def _column(path, column):
    sweep = read_sweep(path, column, scale="time")
    return sweep.scale, sweep.values


def node_harmonics(path, tone, periods=PERIODS):
    return read_harmonics(path, NODES, tone, periods)


def quad_harmonics(quad, pair):
    """Harmonics that the X+ steering device adds to its fraction of the pair's drain current, as delivered into X+.

    The fraction is the ratio of the fundamentals, taken as a real number, because a harmonic of the drain current passes
    the quad at its small-signal fraction. The steering device draws its current out of X+, hence the sign."""
    ratio = quad.phasors[0] / pair.phasors[0]
    fraction = math.copysign(abs(ratio), ratio.real)
    return -(quad.phasors - fraction * pair.phasors)


def to_out(values, stage, node, order, tone):
    """OUT per unit of the stage's harmonic: volts per ampere into NODE, per volt at the TIA's output, or one for the follower."""
    freq = order * tone
    if stage == "buffer":
        return 1.0 + 0j
    if stage == "tia":
        return complex(model.tia_voltage_to_out(values, freq))
    return complex(model.injection_to_out(values, freq, node))


def relative(phasor, fundamental, order):
    """A harmonic at OUT against OUT's fundamental: magnitude over its amplitude, phase less ORDER times its phase."""
    if fundamental == 0:
        raise BudgetError("OUT has no fundamental")
    return phasor / abs(fundamental) * cmath.exp(-1j * order * cmath.phase(fundamental))


def carry(values, found, out_fundamental, tone):
    """Every stage output's harmonics at OUT, relative to OUT's fundamental: {(stage, output): {order: phasor}}.

    FOUND maps (stage, node) to the harmonics that the stage delivers into node (currents), or for the TIA and the
    follower to the harmonics of their output voltage, with the quads' own parts under (gms stage, 'quad')."""
    rows = {}
    for key, harmonics in found.items():
        stage, node = key
        if stage not in STAGES or node == "pair":
            continue
        if node == "quad":
            if (stage, "pair") not in found:
                raise BudgetError(f"the stage record has the quad of {stage} but not its pair's drain current")
            phasors, node = quad_harmonics(harmonics, found[(stage, "pair")]), OUTPUT_NODES[stage]
        else:
            phasors = harmonics.phasors
        rows[key] = {order: relative(phasors[order - 1] * to_out(values, stage, node, order, tone), out_fundamental, order)
                     for order in ORDERS}
    missing = [stage for stage in STAGES if not any(key[0] == stage and key[1] != "quad" for key in rows)]
    missing += [QUADS[stage] for stage in QUADS if (stage, "quad") not in rows]
    if missing:
        raise BudgetError(f"the stage record has no output of {', '.join(missing)}")
    return rows


def stage_phasors(rows):
    """Each stage's harmonics at OUT, its outputs added as phasors; the quads are part of their gmS stage and not added again."""
    return {stage: {order: sum(row[order] for key, row in rows.items() if key[0] == stage and key[1] != "quad")
                    for order in ORDERS} for stage in STAGES}


def figures(rows):
    """Shares in % of OUT's fundamental: sqrt(HD2^2 + HD3^2) of each stage, HD2 of each quad, and per harmonic the sum
    of the stages' magnitudes and the magnitude of their phasor sum."""
    stages = stage_phasors(rows)
    found = {f"share_{stage}_pct": 100 * math.hypot(*(abs(stages[stage][order]) for order in ORDERS)) for stage in STAGES}
    for stage, quad in QUADS.items():
        found[f"share_{quad}_pct"] = 100 * abs(rows[(stage, "quad")][2])
    for order in ORDERS:
        found[f"hd{order}_sum_pct"] = 100 * sum(abs(stages[stage][order]) for stage in STAGES)
        found[f"hd{order}_phasor_pct"] = 100 * abs(sum(stages[stage][order] for stage in STAGES))
    return {name: float(value) for name, value in found.items()}


def _cell(phasor):
    return f"{100 * abs(phasor):7.3f} {math.degrees(cmath.phase(phasor)):7.1f}"


def format_table(rows, nodes, title):
    """The budget as text: each stage output's HD2 and HD3 at OUT with phase, the sums and OUT's own harmonics."""
    out = nodes["out"].phasors
    lines = [title, "", f"{'stage':8} {'output':7} {'hd2 %':>7} {'deg':>7} {'hd3 %':>7} {'deg':>7}"]
    for (stage, node), row in rows.items():
        lines.append(f"{stage:8} {node:7} {_cell(row[2])} {_cell(row[3])}")
    stages = stage_phasors(rows)
    lines.append("")
    for stage in STAGES:
        lines.append(f"{stage:8} {'all':7} {_cell(stages[stage][2])} {_cell(stages[stage][3])}")
    totals = {order: sum(stages[stage][order] for stage in STAGES) for order in ORDERS}
    lines.append(f"{'phasors':8} {'sum':7} {_cell(totals[2])} {_cell(totals[3])}")
    own = {order: relative(out[order - 1], out[0], order) for order in ORDERS}
    lines.append(f"{'shaper':8} {'out':7} {_cell(own[2])} {_cell(own[3])}")
    lines += ["", f"{'node':8} {'dc V':>8} {'mVpk':>8} {'deg':>7}"]
    for node, harmonics in nodes.items():
        fundamental = harmonics.phasors[0]
        lines.append(f"{node:8} {harmonics.dc:8.4f} {1e3 * abs(fundamental):8.2f} {math.degrees(cmath.phase(fundamental)):7.1f}")
    return "\n".join(lines)


def own_harmonics_pct(harmonics):
    """HD2 and HD3 of one record in % of its fundamental."""
    levels = np.abs(harmonics.phasors)
    return {order: float(100 * levels[order - 1] / levels[0]) for order in ORDERS}
