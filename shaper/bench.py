import argparse
from concurrent.futures import ThreadPoolExecutor
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, replace
from functools import partial
from pathlib import Path

# one BLAS thread, because the tool runs benches side by side and idle OpenBLAS threads spin at import
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from . import blocks, budget, model, montecarlo, netlist, noise, ports, spice, stages, trim  # noqa: E402
from .band import find_band, magnitude_at  # noqa: E402
from .sweep import read_sweep  # noqa: E402
from .waveform import peak_to_peak, thd_percent  # noqa: E402

NOMINAL_TEMP = 27.0
NOMINAL_VDD = 1.2
NOMINAL = (f".temp {NOMINAL_TEMP:g}", f".param vdd={NOMINAL_VDD:g}")
THD_TONE_HZ = 5e6
OUT_AMPLITUDE = 0.1
MID_CODE = 16
FULL_SCALE_VPP = 2 * OUT_AMPLITUDE
LEVEL_TOLERANCE = 0.01
LEVEL_RUNS = 4

# the full-scale transients of the thd and headroom decks, and the coarse one that levels their drive
# the coarse runs read the level about 0.1% under the full ones, so they aim at 0.5% and the full run must land within 1%
THD_TRAN = "tran 0.5n 4u 0 0.5n"
PROBE_TRAN = "tran 0.5n 3u 0 0.5n"
LEVEL_TRAN = "tran 2n 2u 0 2n"
LEVEL_AIM = 0.005
LIGHT_LEVEL_RUNS = 6

INTERFACE_RUNS = spice.ROOT / "build" / "interface"


def code_bits(code, bits=trim.BITS):
    return {f"b{bit}": (code >> bit) & 1 for bit in range(bits)}


def smallest_step_pct(centres):
    """Smallest relative step between neighbouring codes, negative where the map goes backwards."""
    if len(centres) < 2:
        raise ValueError("at least two codes are needed")
    return min((upper / lower - 1) * 100 for lower, upper in zip(centres, centres[1:]))


def trim_step_pct(centres, code):
    """Larger relative step of the centre frequency between CODE and its neighbours."""
    if len(centres) < 2:
        raise ValueError("at least two codes are needed")
    if not 0 <= code < len(centres):
        raise ValueError(f"code {code} is outside the map of {len(centres)} codes")
    if any(not math.isfinite(centre) or centre <= 0 for centre in centres):
        raise ValueError("a centre frequency is not a positive number")
    neighbours = [centres[index] for index in (code - 1, code + 1) if 0 <= index < len(centres)]
    return max(abs(max(centres[code], other) / min(centres[code], other) - 1) * 100 for other in neighbours)


def level_drive(measure, drive, target=FULL_SCALE_VPP, tolerance=LEVEL_TOLERANCE, runs=LEVEL_RUNS):
    """Scale the drive until the level of measure(drive) = (level, record) is within tolerance of target.

    The second and later steps go along the secant of the last two runs, because the output compresses at full
    scale and a plain ratio step closes in slowly; a secant that does not point up the level falls back to the ratio."""
    previous = None
    for _ in range(runs):
        level, record = measure(drive)
        if not math.isfinite(level) or level <= 0:
            raise ValueError(f"output level {level!r} at a drive of {drive:g}")
        if abs(level / target - 1) <= tolerance:
            return drive, level, record
        step = drive * target / level
        if previous is not None:
            slope = (level - previous[1]) / (drive - previous[0]) if drive != previous[0] else 0.0
            if slope > 0:
                secant = drive + (target - level) / slope
                if 0.5 * step < secant < 2 * step:
                    step = secant
        previous = (drive, level)
        drive = step
    raise ValueError(f"output level still {level:g} against {target:g} after {runs} runs")


@dataclass
class Setting:
    header: Path
    netlist: Path
    folder: Path
    corner: str
    benches: Path
    overrides: tuple = ()

    @classmethod
    def from_environment(cls, benches):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
        if missing:
            raise ValueError(f"{', '.join(missing)} not set")

        # corner temperature and supply, restated after the header
        overrides = []
        if os.environ.get("SIGNOFF_TEMP"):
            overrides.append(f".temp {float(os.environ['SIGNOFF_TEMP']):g}")
        if os.environ.get("SIGNOFF_VDD"):
            overrides.append(f".param vdd={float(os.environ['SIGNOFF_VDD']):g}")
        return cls(
            header=Path(os.environ["SIGNOFF_HEADER"]),
            netlist=Path(os.environ["SIGNOFF_NETLIST"]),
            folder=Path(os.environ["SIGNOFF_DIR"]),
            corner=os.environ.get("SIGNOFF_CORNER", ""),
            benches=Path(benches),
            overrides=tuple(overrides),
        )

    def simulate(self, deck, label, params=None, nominal=False, output=None, lines=None):
        """Run benches/DECK.sp in its own subfolder, LINES replaced; returns the figures and the folder."""
        path = self.benches / f"{deck}.sp"
        if not path.is_file():
            raise ValueError(f"{path}: no such deck")
        folder = self.folder / label
        if output is not None:
            (folder / output).unlink(missing_ok=True)
        text = spice.compose(
            path,
            header=self.header,
            netlist=self.netlist,
            overrides=NOMINAL if nominal else self.overrides,
            params=params,
        )
        for line, replacement in (lines or {}).items():
            text = text.replace(f"\n{line}\n", f"\n{replacement}\n")
        return spice.run(text, folder), folder

    def run_generated(self, text, label, params=None, nominal=False):
        """Run a deck that the bench wrote, in its own subfolder, with the header and netlist as the plain decks get them."""
        folder = self.folder / label
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / "generated.sp"
        path.write_text(text)
        overrides = NOMINAL if nominal else self.overrides
        return spice.run(spice.compose(path, header=self.header, netlist=self.netlist, overrides=overrides, params=params), folder)

    def levels(self, code):
        found, folder = self.simulate("trim", f"search/code_{code:02d}", code_bits(code), nominal=True)
        missing = [name for name in ("a_low", "a_high") if name not in found]
        if missing:
            raise spice.SpiceError(f"{folder}: trim.sp printed no {' or '.join(missing)}")
        return found["a_low"], found["a_high"]

    def search(self):
        result = trim.search(self.levels)
        steps = ", ".join(f"{code}: {difference:+.3f} dB" for code, difference in result.steps)
        print(f"trim search ({self.corner or 'no corner'}): {steps}; code {result.code}", file=sys.stderr)
        return result.code

    def response(self, code, label, nominal=False):
        _, folder = self.simulate("ac", label, code_bits(code), nominal=nominal, output="ac.txt")
        sweep = read_sweep(folder / "ac.txt", "vm(out)", scale="frequency")
        return sweep.scale, sweep.values

    def gain(self, code, label, nominal=False):
        """Small-signal transimpedance at the tone, in ohms."""
        freq, magnitude = self.response(code, label, nominal=nominal)
        return magnitude_at(freq, magnitude, THD_TONE_HZ)

    def drive(self, code, label):
        """Input amplitude for 200 mVpp at the output, from the small-signal gain at the tone."""
        return OUT_AMPLITUDE / self.gain(code, label)

    def full_scale(self, code, deck="thd", output="thd.txt", lines=None, light=None, final="full_scale",
                   target=FULL_SCALE_VPP, start=None, label=None):
        """Run DECK at the tone drive that gives TARGET (200 mVpp) at the output; returns the drive, the level and
        (figures, record).

        The small-signal estimate alone can fall well short at full scale, because the gmS pairs compress and detune the
        filter. With LIGHT, a pair (the deck's transient line, a coarser one), the drive is levelled on the coarse
        transient without LINES and the deck then runs once at it with them, and its level must land within the tolerance.
        START replaces the small-signal estimate as the first drive, and LABEL (default DECK) names the runs' folder."""
        if light is not None:
            full, coarse = light
            if f"\n{full}\n" not in (self.benches / f"{deck}.sp").read_text():
                raise ValueError(f"{self.benches / f'{deck}.sp'}: no line '{full}' to level the drive on")
        runs = iter(range(LIGHT_LEVEL_RUNS if light else LEVEL_RUNS))
        stem = label or deck
        first = start if start is not None else OUT_AMPLITUDE * target / FULL_SCALE_VPP / self.gain(code, "ac")

        def run(iin, label, replaced):
            params = {**code_bits(code), "iin": iin}
            found, folder = self.simulate(deck, label, params, output=output, lines=replaced)
            record = read_sweep(folder / output, "v(out)", scale="time")
            return peak_to_peak(record.scale, record.values, THD_TONE_HZ), (found, record, folder / output)

        if light is None:
            return level_drive(lambda iin: run(iin, f"{stem}/level_{next(runs)}", lines), first, target)
        drive, _, _ = level_drive(lambda iin: run(iin, f"{stem}/level_{next(runs)}", {full: coarse}),
                                  first, target, tolerance=LEVEL_AIM, runs=LIGHT_LEVEL_RUNS)
        vpp, result = run(drive, f"{stem}/{final}", lines)
        if abs(vpp / target - 1) > LEVEL_TOLERANCE:
            raise ValueError(f"{result[2]}: {vpp * 1e3:.1f} mVpp at the drive levelled on the coarse transient for "
                             f"{target * 1e3:.0f}")
        return drive, vpp, result


# benches

def bench_trim(setting):
    code = setting.search()
    band = find_band(*setting.response(code, "ac_nominal", nominal=True))
    return {"code": code, "fc_mhz": band.fc / 1e6}


def bench_ac(setting):
    code = setting.search()
    band = find_band(*setting.response(code, "ac"))
    return {
        "code": code,
        "fc_mhz": band.fc / 1e6,
        "bw_mhz": band.bw / 1e6,
        "ripple_db": band.ripple_db,
        "zt_dbohm": band.zt_dbohm,
    }


def bench_codes(setting):
    code = setting.search()

    # the map at the trim conditions, like the search
    top = (1 << trim.BITS) - 1
    centres = [find_band(*setting.response(index, f"codes/code_{index:02d}", nominal=True)).fc for index in range(top + 1)]
    return {
        "code": code,
        "span_ratio": centres[top] / centres[0],
        "min_step_pct": smallest_step_pct(centres),
        "trim_step_pct": trim_step_pct(centres, code),
    }


def full_scale_thd(setting):
    """THD at OUT for 200 mVpp and the swing and THD that the TIA's output carries for it; also the drive and the record."""
    code = setting.search()
    drive, vpp, (_, record, path) = setting.full_scale(code, light=(THD_TRAN, LEVEL_TRAN))
    distortion = thd_percent(record.scale, record.values, THD_TONE_HZ)
    tia = read_sweep(path, "v(xdut.tia)", scale="time")
    figures = {"code": code, "thd_pct": distortion.thd_pct, "out_vpp_mv": vpp * 1e3,
               "tia_vpp_mv": peak_to_peak(tia.scale, tia.values, THD_TONE_HZ) * 1e3,
               "tia_thd_pct": thd_percent(tia.scale, tia.values, THD_TONE_HZ).thd_pct}
    return figures, drive, path


def bench_thd(setting):
    """The full-scale THD figures, and beside them the budget by stage."""
    figures, drive, path = full_scale_thd(setting)
    return {**figures, **stage_budget(setting, figures["code"], drive, path)}


def stage_budget(setting, code, drive, record_path):
    """Each stage's share of HD2 and HD3 at OUT: the stage deck at the node swings of the full-scale record, carried
    to OUT through the model's network from block runs at the corner and code. Figures only, nothing gates on them."""
    nodes = budget.node_harmonics(record_path, THD_TONE_HZ)
    if not abs(nodes["port2"].phasors[0]) > 0:
        raise budget.BudgetError(f"{record_path}: PORT2 carries no fundamental")
    ratio = abs(nodes["port1"].phasors[0]) / abs(nodes["port2"].phasors[0])
    values, _, _ = model_parameters(setting, code)

    held = {node: (nodes[node].dc, nodes[node].phasors[0]) for node in stages.SIGNAL_NODES}
    deck = stages.budget_deck(setting.netlist, spice.ROOT, held, drive, tone=THD_TONE_HZ)
    setting.run_generated(deck.text, "stages", code_bits(code))
    found = budget.read_harmonics(setting.folder / "stages" / stages.RECORD, deck.columns, THD_TONE_HZ, stages.BUDGET_PERIODS)
    rows = budget.carry(values, found, nodes["out"].phasors[0], THD_TONE_HZ)

    title = (f"harmonics at OUT by stage, % of its fundamental, {setting.corner or 'no corner'}, code {code}\n"
             f"stages from {deck.origin}")
    table = budget.format_table(rows, nodes, title)
    (setting.folder / "stage_budget.txt").write_text(table + "\n")
    print(table, file=sys.stderr)
    own = budget.own_harmonics_pct(nodes["out"])
    return {"port1_over_port2": ratio, **budget.figures(rows), "out_hd2_pct": own[2], "out_hd3_pct": own[3]}


def bench_stages(setting):
    """The budget by stage alone, for design work: the trim search, the levelled transient and the stage deck."""
    code = setting.search()
    drive, _, (_, _, path) = setting.full_scale(code, light=(THD_TRAN, LEVEL_TRAN))
    return {"code": code, **stage_budget(setting, code, drive, path)}


def probe_lists(setting, deck):
    """The headroom deck's empty device lists, filled with the mcc's transistors where the deck has them."""
    path = setting.benches / f"{deck}.sp"
    text = path.read_text() if path.is_file() else ""
    empty = {kind: f"set {kind} = ( )" for kind in ("nmos", "pmos")}
    if not any(line in text.splitlines() for line in empty.values()):
        return {}
    devices = netlist.transistors(netlist.read_netlist(setting.netlist), "mcc")
    lists = {kind: [path for path, model in devices if model.endswith(kind)] for kind in empty}
    if not all(lists.values()):
        raise ValueError(f"{setting.netlist}: the mcc has no nmos or no pmos to probe")
    return {line: f"set {kind} = ( {' '.join(lists[kind])} )" for kind, line in empty.items()}


def bench_deck(name, setting):
    code = setting.search()
    found, folder = setting.simulate(name, name, code_bits(code))
    if not found:
        raise spice.SpiceError(f"{folder}: {name}.sp printed no figures")
    return {"code": code, **found}


MARGIN_LINE = re.compile(r"^margin_mv\s+(\S+)\s+(\S+)\s*$")

# the slow corner's headroom run also reports these corners, as figures that gate nothing
HEADROOM_FIGURES = {"slow": ("tt", "fast")}
LIMITS = spice.ROOT / "signoff" / "shaper.limits.toml"


def read_margins(log_text, where="the probe run"):
    """Least Vds - Vdsat in mV of each device, from the probe deck's 'margin_mv DEVICE VALUE' lines."""
    margins = {}
    for line in log_text.splitlines():
        if not line.startswith("margin_mv"):
            continue
        match = MARGIN_LINE.match(line)
        if not match:
            raise spice.SpiceError(f"{where}: not 'margin_mv DEVICE VALUE': {line.strip()!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise spice.SpiceError(f"{where}: margin of {match.group(1)} is no number: {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise spice.SpiceError(f"{where}: margin of {match.group(1)} is not finite")
        if match.group(1) in margins:
            raise spice.SpiceError(f"{where}: {match.group(1)} is given twice")
        margins[match.group(1)] = value
    if not margins:
        raise spice.SpiceError(f"{where}: no device margins")
    return margins


def least_margin(margins):
    """The device with the least margin and its margin; of equal margins the first in name order."""
    if not margins:
        raise ValueError("no device margins")
    device = min(sorted(margins), key=lambda name: margins[name])
    return device, margins[device]


def describe_device(netlist_path, device):
    """A device of the mcc as a reader finds it: the schematic device it is, its model, size and nets."""
    text = netlist.read_netlist(netlist_path)
    schematic = "\n".join(netlist.read_netlist(spice.ROOT / "spice" / name) for name in ("mcc.sp", "vdta.sp"))
    found = {part.path: part for part in netlist.devices(text, "mcc")}
    if device not in found:
        raise ValueError(f"{netlist_path}: the mcc has no device {device}")
    part = found[device]
    roles = netlist.roles(text, schematic).get(device, ())
    role = "" if roles == (device,) else f" = {' or '.join(roles) if roles else 'no schematic device'}"
    return f"{device}{role} ({part.cell} {part.size()}, d {part.nets[0]}, g {part.nets[1]}, s {part.nets[2]})"


def corner_definitions(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    return {corner["name"]: corner for corner in tomllib.loads(path.read_text()).get("corner", [])}


def is_sample(setting):
    return bool(os.environ.get("SIGNOFF_SEED")) or "_mismatch" in setting.header.read_text()


def headroom_at(setting, code):
    """Least margin at full scale: the drive levelled on coarse transients, then one probe of every device at it."""
    drive, vpp, (_, _, path) = setting.full_scale(code, "headroom", "out.txt", probe_lists(setting, "headroom"),
                                                  light=(PROBE_TRAN, LEVEL_TRAN), final="probe")
    log = path.parent / "run.log"
    device, margin = least_margin(read_margins(log.read_text(errors="replace"), str(log)))
    return margin, device, vpp, drive


def bench_headroom(setting):
    """Least Vds - Vdsat over the mcc at full scale, and the device that sets it; at slow, tt and fast beside it."""
    code = setting.search()
    margin, device, vpp, drive = headroom_at(setting, code)
    found = {"code": code, "margin_mv": margin, "out_vpp_mv": vpp * 1e3, "drive_ua": drive * 1e6}
    lines = [f"{setting.corner or 'no corner'}, code {code}: margin_mv {margin:.3f} at {describe_device(setting.netlist, device)}"]

    others = () if is_sample(setting) else HEADROOM_FIGURES.get(setting.corner, ())
    if others:
        definitions = corner_definitions()
        text = setting.header.read_text()
        for name in others:
            if name not in definitions:
                raise ValueError(f"{LIMITS}: no corner {name}")
            corner = definitions[name]
            header = setting.folder / name / "header.spice"
            header.parent.mkdir(parents=True, exist_ok=True)
            header.write_text(montecarlo.corner_header(text, corner))
            place = replace(setting, header=header, folder=setting.folder / name, corner=name,
                            overrides=(f".temp {float(corner['temp']):g}", f".param vdd={float(corner['vdd']):g}"))
            other_code = place.search()
            other_margin, other_device, _, _ = headroom_at(place, other_code)
            found[f"code_{name}"] = other_code
            found[f"margin_{name}_mv"] = other_margin
            lines.append(f"{name}, code {other_code}: margin_{name}_mv {other_margin:.3f} at "
                         f"{describe_device(setting.netlist, other_device)}")

    (setting.folder / "headroom_devices.txt").write_text("\n".join(lines) + "\n")
    for line in lines:
        print(f"headroom {line}", file=sys.stderr)
    return found


def bench_noise(setting):
    """Input-referred noise, and its table by block from the same run."""
    code = setting.search()
    found, folder = setting.simulate("noise", "noise", code_bits(code), output="contributions.txt")
    if "in_pa" not in found:
        raise spice.SpiceError(f"{folder}: noise.sp printed no in_pa")
    result = noise.table(folder / "contributions.txt", mcc=noise.mcc_blocks(setting.netlist))
    title = f"input-referred noise by block, {setting.corner or 'no corner'}, code {code}"
    text = noise.format_table(result, title)
    (setting.folder / "noise_table.txt").write_text(text + "\n")
    print(text, file=sys.stderr)
    return {"code": code, "in_pa": found["in_pa"]}


def port_criteria(setting, code, f_high=None):
    text = ports.deck(setting.netlist, spice.ROOT)
    return ports.criteria(setting.run_generated(text, "ports", code_bits(code)), f_high)


def bench_ports(setting):
    """Parasitic ratio of the mcc alone, at mid-scale because the node capacitances hardly move with the code."""
    return {"code": MID_CODE, **port_criteria(setting, MID_CODE)}


def model_parameters(setting, code, nominal=False):
    """The model's parameters from block runs at the corner and CODE, written beside the runs."""
    if nominal:
        temperature = NOMINAL_TEMP
    elif os.environ.get("SIGNOFF_TEMP"):
        temperature = float(os.environ["SIGNOFF_TEMP"])
    else:
        raise ValueError("SIGNOFF_TEMP not set, so the model has no temperature for its thermal noise")
    label = "model_nominal" if nominal else "model"
    levels, _ = setting.simulate("blocks/levels", f"{label}/levels", code_bits(code), nominal=nominal)
    found = {}
    texts = blocks.decks(setting.netlist, spice.ROOT / "spice" / "shaper.sp", levels, spice.ROOT)
    for part, text in zip(("ac", "noise"), texts):
        found.update(setting.run_generated(text, f"{label}/{part}", nominal=nominal))
    values = blocks.parameters(found, temperature + 273.15)
    comment = f"block runs at {setting.corner or 'no corner'}{f', {NOMINAL_VDD:g} V and {NOMINAL_TEMP:g} C' if nominal else ''}, code {code}"
    model.write_parameters(setting.folder / f"{label}_parameters.txt", values, [comment])
    return values, found, levels


def bench_model(setting):
    """The model against the transistors at the corner's code: centre frequency and noise at 5 MHz, and the tanks' Q and k."""
    code = setting.search()
    band = find_band(*setting.response(code, "ac"))
    noise_found, folder = setting.simulate("noise", "noise", code_bits(code))
    if "in_pa" not in noise_found:
        raise spice.SpiceError(f"{folder}: noise.sp printed no in_pa")

    values, _, _ = model_parameters(setting, code)
    model_band = model.band(values)
    model_noise = model.noise(values, [model.FIT_HZ])[0]
    return {
        "code": code,
        "fc_mhz": band.fc / 1e6,
        "model_fc_mhz": model_band.fc / 1e6,
        "fc_error_pct": abs(model_band.fc / band.fc - 1) * 100,
        "bw_mhz": band.bw / 1e6,
        "model_bw_mhz": model_band.bw / 1e6,
        "in_pa": noise_found["in_pa"],
        "model_in_pa": model_noise * 1e12,
        **model.own_losses(values),
        **model.tank_q(values, model_band.fc),
        **port_criteria(setting, code, band.f_high),
    }


def bench_coupling(setting):
    """Coupling of the mcc's two-port from the model at mid-scale code: k and the symmetry M12 / M21 of eq. 14."""
    values, _, _ = model_parameters(setting, MID_CODE)
    found = model.inductances(values)
    return {"code": MID_CODE, "k": found["k"], "mutual_ratio": found["m12"] / found["m21"],
            "lp_uh": found["lp"] * 1e6, "ls_uh": found["ls"] * 1e6}


def bench_yield(setting):
    """Share of model parts within 2% of 5.0 MHz after the trim, from block runs at five process points and 20 mismatch samples."""
    draws = int(os.environ.get("SHAPER_YIELD_DRAWS", montecarlo.DRAWS))
    names = model.parameter_names()
    typical = setting.header.read_text()
    codes = range(1 << trim.BITS)
    folder = setting.folder / "yield"
    folder.mkdir(parents=True, exist_ok=True)

    # every process point at the reference code, then its gmS stages at every code
    # the points are independent runs, so they go side by side, one ngspice thread each
    def process_point(point, changes):
        header = folder / f"{point}.spice"
        header.write_text(montecarlo.derived_header(typical, **changes))
        place = replace(setting, header=header, folder=folder / point)
        values, _, levels = model_parameters(place, MID_CODE, nominal=True)
        text = blocks.code_sweep_deck(setting.netlist, levels, spice.ROOT, codes, NOMINAL_VDD)
        found = place.run_generated(text, "codes", nominal=True)
        table = [blocks.at_code(values, found, code, MID_CODE) for code in codes]
        return np.array([[row[name] for name in names] for row in table]), levels

    workers = int(os.environ.get("SHAPER_YIELD_WORKERS", len(montecarlo.POINTS)))
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        runs = {point: pool.submit(process_point, point, changes) for point, changes in montecarlo.POINTS.items()}
        points = {point: run.result()[0] for point, run in runs.items()}
    reference_levels = runs[next(iter(montecarlo.POINTS))].result()[1]

    # mismatch of gmS1, gmS2, C1 and C2 from 20 samples
    samples = []
    text = blocks.mismatch_deck(setting.netlist, reference_levels)
    for seed in range(1, montecarlo.MISMATCH_SAMPLES + 1):
        header = folder / f"mismatch_{seed}.spice"
        header.write_text(montecarlo.derived_header(typical, mismatch=True, seed=seed))
        place = replace(setting, header=header, folder=folder)
        samples.append(blocks.mismatch_figures(place.run_generated(text, f"mismatch_{seed}", nominal=True)))
    mismatch = {name: float(np.std([sample[name] for sample in samples], ddof=1) / np.mean([sample[name] for sample in samples]))
                for name in montecarlo.MISMATCHED}

    spread = montecarlo.Spread(names, points, mismatch)
    spread.save(setting.folder / "yield_spread.npz")
    nominal = montecarlo.trim_part(names, points["tt"], np.random.default_rng(montecarlo.SEED), tester_db=0.0)
    outcomes = montecarlo.run(spread, draws)
    figures, histogram = montecarlo.summary(outcomes, len(codes))
    text = montecarlo.format_histogram(histogram)
    (setting.folder / "yield_codes.txt").write_text(f"trimmed codes of {draws} model parts, seed {montecarlo.SEED}\n{text}\n")
    print(text, file=sys.stderr)
    return {
        **figures,
        "nominal_code": nominal.code,
        "nominal_fc_mhz": nominal.fc / 1e6,
        **{f"{name.removesuffix('_s').removesuffix('_f')}_mismatch_pct": 100 * sigma for name, sigma in mismatch.items()},
    }


BENCHES = {
    "trim": bench_trim,
    "ac": bench_ac,
    "codes": bench_codes,
    "thd": bench_thd,
    "noise": bench_noise,
    "supply": partial(bench_deck, "supply"),
    "function": partial(bench_deck, "function"),
    "headroom": bench_headroom,
    "model": bench_model,
    "coupling": bench_coupling,
    "yield": bench_yield,
    "ports": bench_ports,
    "stages": bench_stages,
}


def number_text(value):
    return str(value) if isinstance(value, int) else f"{value:.10g}"


@dataclass(frozen=True)
class Table:
    write: object
    out: Path
    flags: tuple = ()


def main(argv=None, benches=None, prog="python3 -m shaper.bench", description="Command benches of the sign-off tool.",
         table=None):
    """Run one command bench and print its figures; with TABLE, the name 'table' writes a generated table instead."""
    benches = benches or BENCHES
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("name", choices=sorted(benches) + (["table"] if table else []))
    parser.add_argument(
        "--benches",
        default=os.environ.get("SHAPER_BENCHES", str(spice.ROOT / "benches")),
        help="folder of the bench decks (default $SHAPER_BENCHES, else benches/ of the project)",
    )
    if table:
        parser.add_argument("--runs", default=str(INTERFACE_RUNS), help="for table: the folder of the signoff sim --out folders")
        parser.add_argument("--out", default=str(table.out), help="for table: the file to write")
        for flag, text in table.flags:
            parser.add_argument(f"--{flag.replace('_', '-')}", action="store_true", help=text)
    arguments = parser.parse_args(argv)

    try:
        if arguments.name == "table":
            table.write(Path(arguments.runs), Path(arguments.out), **{flag: getattr(arguments, flag) for flag, _ in table.flags})
            print(f"wrote {arguments.out}", file=sys.stderr)
            return 0
        setting = Setting.from_environment(arguments.benches)
        found = benches[arguments.name](setting)
    except (ValueError, RuntimeError, OSError) as error:
        print(f"{arguments.name}: {error}", file=sys.stderr)
        return 1

    missing = [name for name, value in found.items() if not math.isfinite(value)]
    for name, value in found.items():
        print(f"{name} = {number_text(value)}")
    if missing:
        print(f"{arguments.name}: no value for {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
