import math
import os
import sys
import tomllib
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from . import bench, runs, spice, trim  # noqa: E402
from .band import find_band, magnitude_at  # noqa: E402
from .bench import FULL_SCALE_VPP, code_bits  # noqa: E402
from .datasheet import titled  # noqa: E402
from .stamp import commit_label, generated_line  # noqa: E402
from .sweep import read_sweep  # noqa: E402

CORNERS = ("tt", "slow", "fast")
CONFIG = "benches/interface.toml"
COMMAND = "make interface (shaper/interface.py)"
TABLE = spice.ROOT / "doc" / "interface_pins.rst"

IMPEDANCE_MHZ = (1.0, 5.0, 15.0)
OUTPUT_MHZ = 5.0
SUPPLY_KHZ = (100, 1000, 5000)
SKIRT_MHZ = (1.0, 15.0)
TONE_HZ = 5e6
LOADS_PF = (2, 5, 10, 20, 50, 100, 200)
SUPPLIES = (1.08, 1.32)
SWEEP_STEP = 0.005

# output of a code inverter crossing these fractions of VDD marks VIL and VIH
HIGH_FRACTION = 0.9
LOW_FRACTION = 0.1

LIMITS = spice.ROOT / "signoff" / "shaper.limits.toml"
SHAPER = spice.ROOT / "signoff" / "shaper.toml"
BANDWIDTH_ROW = "bw"
MARGIN_ROW = "stability_element"
CENTRE_ROW = "fc_pvt"


class InterfaceError(ValueError):
    pass


# measurement

def _log_interpolate(freq, values, frequency):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(freq) != len(values) or len(freq) < 2:
        raise InterfaceError(f"{len(freq)} frequencies against {len(values)} values")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))) or np.any(freq <= 0):
        raise InterfaceError("non-finite or non-positive frequency, or non-finite value")
    if np.any(np.diff(freq) <= 0):
        raise InterfaceError("frequency is not strictly ascending")
    if not freq[0] * (1 - 1e-12) <= frequency <= freq[-1] * (1 + 1e-12):
        raise InterfaceError(f"{frequency:g} Hz is outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.interp(math.log(frequency), np.log(freq), values))


def phase_at(freq, degrees, frequency):
    """Phase in degrees at one frequency, interpolated on the unwrapped phase and folded into -180 to 180."""
    unwrapped = np.degrees(np.unwrap(np.radians(np.asarray(degrees, dtype=float))))
    value = _log_interpolate(freq, unwrapped, frequency)
    return (value + 180.0) % 360.0 - 180.0


def db(ratio):
    if not ratio > 0 or not math.isfinite(ratio):
        raise InterfaceError(f"{ratio!r} has no level in dB")
    return 20 * math.log10(ratio)


def supply_rejection_db(freq, gain, frequency):
    """Attenuation from VDD to OUT in dB, positive where OUT moves less than VDD."""
    return -db(magnitude_at(freq, gain, frequency))


def skirt_db(freq, magnitude, frequency):
    """Response at one frequency against the passband peak, in dB (negative below the peak)."""
    find_band(freq, magnitude)
    return db(magnitude_at(freq, magnitude, frequency) / float(np.max(magnitude)))


def full_scale_current(transimpedance, vpp=FULL_SCALE_VPP):
    """Peak-to-peak input current that gives VPP at OUT through a transimpedance in Ohm."""
    if not transimpedance > 0 or not math.isfinite(transimpedance):
        raise InterfaceError(f"transimpedance {transimpedance!r} is not a positive number")
    return vpp / transimpedance


def peak_above_band(freq, magnitude):
    """True when the response rises again above the band's upper edge, a peak that a ringing follower would add."""
    band = find_band(freq, magnitude)
    freq = np.asarray(freq, dtype=float)
    above = np.asarray(magnitude, dtype=float)[freq > band.f_high]
    return bool(np.any(np.diff(above) > 0))


def load_holds(bandwidth, margin, rising, limits):
    low, high, least_margin = limits
    return low <= bandwidth <= high and margin >= least_margin and not rising


def largest_load(loads, holds):
    """Largest load of those tried, in ascending order, up to which every load holds; 0 when the smallest fails."""
    if len(loads) != len(holds) or not loads:
        raise InterfaceError(f"{len(loads)} loads against {len(holds)} verdicts")
    found = 0
    for load, verdict in sorted(zip(loads, holds)):
        if not verdict:
            break
        found = load
    return found


def crossing(level, output, threshold):
    """Input level where a falling output first crosses THRESHOLD, interpolated between sweep points."""
    level = np.asarray(level, dtype=float)
    output = np.asarray(output, dtype=float)
    if len(level) != len(output) or len(level) < 2:
        raise InterfaceError(f"{len(level)} input levels against {len(output)} outputs")
    if not output[0] > threshold:
        raise InterfaceError(f"the output starts at {output[0]:.4g} V, not above {threshold:.4g} V")
    below = np.nonzero(output <= threshold)[0]
    if not len(below):
        raise InterfaceError(f"the output never falls to {threshold:.4g} V (last {output[-1]:.4g} V)")
    after = int(below[0])
    share = (output[after - 1] - threshold) / (output[after - 1] - output[after])
    return float(level[after - 1] + share * (level[after] - level[after - 1]))


def input_levels(level, output, vdd):
    """VIL and VIH of one inverter sweep: where its output falls through 0.9 VDD and through 0.1 VDD."""
    return crossing(level, output, HIGH_FRACTION * vdd), crossing(level, output, LOW_FRACTION * vdd)


def worst_levels(pairs):
    """Lowest VIL and highest VIH over several sweeps."""
    if not pairs:
        raise InterfaceError("no sweeps")
    return min(pair[0] for pair in pairs), max(pair[1] for pair in pairs)


# decks

CODE_PINS = tuple(f"code{bit}" for bit in reversed(range(trim.BITS)))

PINS_DECK = """shaper pins at the trimmed code
.include spice/tia.sp
.include spice/shaper.sp
.param b0=0 b1=0 b2=0 b3=0 b4=0

vdd vdd 0 dc {{vdd}} ac 0

* code pins driven from the supply, so that a high pin carries its ripple
{codes}

* element with its 5 pF, and a sense source for the current into IN
iin 0 element dc 0 ac 1
cel element 0 5p
vin element in dc 0

xdut in out code4 code3 code2 code1 code0 vdd 0 shaper

* test current into OUT, and the load behind a sense source of its own
iout 0 out dc 0 ac 0
vload out load dc 0
cload load 0 2p

.control
set wr_vecnames
set wr_singlescale
op
let in_dc_v = v(in)
let out_dc_v = v(out)
print in_dc_v
print out_dc_v

* input impedance and the transfer
ac dec 100 50k 50meg
let zin_mag = mag(v(in)/i(vin))
let zin_deg = 180/pi*cph(v(in)/i(vin))
wrdata transfer.txt vm(out) zin_mag zin_deg

* output impedance, the load's current taken out
alter iin acmag=0
alter iout acmag=1
ac dec 100 50k 50meg
let zout_mag = mag(v(out)/(1 - i(vload)))
wrdata output.txt zout_mag

* supply to output, no signal at IN
alter iout acmag=0
alter vdd acmag=1
ac dec 100 50k 50meg
wrdata supply.txt vm(out)
alter vdd acmag=0

* transfer with each load, over the ac bench's sweep
alter iin acmag=1
{loads}
.endc
.end
"""

LOAD_RUN = """alter cload = {load}p
ac dec 100 0.5meg 50meg
wrdata load_{load}pf.txt vm(out)"""

# the stability deck's buffer half, with the load at the follower's output
REPLICA_DECK = """follower's replica loop against the load at OUT
vdd vdd 0 {vdd}
xbias vdd 0 nb pb bias
xref vdd 0 ref vref

* buffer with its input on the reference, opened between amp and bias
xbuf ref bout nb amp bias vdd 0 buffer_stage
cload bout 0 2p
vbprobe amp bias dc 0 ac 0
ibprobe 0 amp dc 0 ac 0

* starting levels of the stability deck
.nodeset v(nb)=0.44 v(pb)=0.54 v(ref)=0.78 v(amp)=0.95 v(bias)=0.95
+ v(xbuf.tail)=0.27 v(xbuf.replica)=0.54 v(xbuf.pair1)=0.46 v(xbuf.pair2)=0.48 v(xbuf.cascode)=0.76

.control
op
{loads}
.endc
.end
"""

# the stability deck's probe: a voltage run and a current run, then the loop gain of Tian's formula
PROBE_RUN = """alter cload = {load}p
alter {voltage} acmag=1
alter {current} acmag=0
ac dec 40 1k 2g
set voltage_run = $curplot
let vx = v({node})
let iv = i({voltage})
alter {voltage} acmag=0
alter {current} acmag=1
ac dec 40 1k 2g
let loop = -1/(1-1/(2*({{$voltage_run}}.iv*v({node}) - {{$voltage_run}}.vx*i({voltage})) + {{$voltage_run}}.vx + i({voltage})))
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac ugf_{load}p when loop_db=0 cross=1
meas ac phase_{load}p find loop_phase when loop_db=0 cross=1
let pm_{load}p = 180 + phase_{load}p
print pm_{load}p
alter {current} acmag=0"""

CODE_DECK = """code inputs swept one at a time
.include spice/tia.sp
.include spice/shaper.sp

vdd vdd 0 {{vdd}}
{codes}
iin 0 in dc 0
cel in 0 5p
xdut in out code4 code3 code2 code1 code0 vdd 0 shaper
cload out 0 2p

.control
set wr_vecnames
set wr_singlescale
{sweeps}
.endc
.end
"""


def pins_deck(loads=LOADS_PF):
    codes = "\n".join(f"e{pin} {pin}s 0 vdd 0 {{b{pin[-1]}}}\nr{pin} {pin}s {pin} 1k" for pin in CODE_PINS)
    runs = "\n".join(LOAD_RUN.format(load=load) for load in loads)
    return PINS_DECK.format(codes=codes, loads=runs)


def probe_runs(loads, voltage, current, node):
    return "\n".join(PROBE_RUN.format(load=load, voltage=voltage, current=current, node=node) for load in loads)


def replica_deck(loads=LOADS_PF):
    return REPLICA_DECK.format(vdd="{vdd}", loads=probe_runs(loads, "vbprobe", "ibprobe", "amp"))


def sweep_file(pin):
    return f"{pin}.txt"


def code_deck(vdd, step=SWEEP_STEP):
    """Each code pin swept from 0 to VDD with the others held low."""
    codes = "\n".join(f"v{pin} {pin} 0 dc 0" for pin in CODE_PINS)
    sweeps = [f"dc v{pin} 0 {vdd:g} {step:g}\nwrdata {sweep_file(pin)} v(xdut.xdac.g{pin[-1]}) i(v{pin})"
              for pin in CODE_PINS]
    return CODE_DECK.format(codes=codes, sweeps="\n".join(sweeps))


# limits that decide whether a load holds

def _rows(path):
    path = Path(path)
    if not path.is_file():
        raise InterfaceError(f"{path}: no such file")
    return {row["name"]: row for row in tomllib.loads(path.read_text()).get("spec", [])}


def load_limits(limits=LIMITS, shaper=SHAPER):
    """The bw row's range and the stability_element row's least phase margin."""
    rows = {**_rows(limits), **_rows(shaper)}
    try:
        return rows[BANDWIDTH_ROW]["min"], rows[BANDWIDTH_ROW]["max"], rows[MARGIN_ROW]["min"]
    except KeyError as error:
        raise InterfaceError(f"{limits}, {shaper}: no {error} for the rows {BANDWIDTH_ROW} and {MARGIN_ROW}") from None


def centre_limits(limits=LIMITS):
    """The fc_pvt row's range of the centre frequency with the code held."""
    row = _rows(limits).get(CENTRE_ROW)
    if row is None or "min" not in row or "max" not in row:
        raise InterfaceError(f"{limits}: no range in the row {CENTRE_ROW}")
    return row["min"], row["max"]


# benches

def _column(folder, name, column):
    sweep = read_sweep(folder / name, column, scale="frequency")
    return sweep.scale, sweep.values


def _need(found, names, where):
    missing = [name for name in names if name not in found]
    if missing:
        raise spice.SpiceError(f"{where}: no {', '.join(missing)} printed")
    return [found[name] for name in names]


def bench_pins(setting):
    """Input and output impedance, DC levels, full-scale input current, supply rejection, the skirts and the load at OUT."""
    code = setting.search()
    limits = load_limits()
    centre_low, centre_high = centre_limits()
    found = setting.run_generated(pins_deck(), "pins", code_bits(code))
    folder = setting.folder / "pins"
    in_dc, out_dc = _need(found, ("in_dc_v", "out_dc_v"), folder / "run.log")
    figures = {"code": code, "in_dc_v": in_dc, "out_dc_v": out_dc}

    freq, zin = _column(folder, "transfer.txt", "zin_mag")
    _, degrees = _column(folder, "transfer.txt", "zin_deg")
    for mhz in IMPEDANCE_MHZ:
        figures[f"zin_{mhz:g}mhz_kohm"] = magnitude_at(freq, zin, mhz * 1e6) / 1e3
        figures[f"zin_{mhz:g}mhz_deg"] = phase_at(freq, degrees, mhz * 1e6)

    freq, transfer = _column(folder, "transfer.txt", "vm(out)")
    transimpedance = magnitude_at(freq, transfer, TONE_HZ)
    figures["zt_5mhz_kohm"] = transimpedance / 1e3
    figures["full_scale_uapp"] = full_scale_current(transimpedance) * 1e6
    for mhz in SKIRT_MHZ:
        figures[f"skirt_{mhz:g}mhz_db"] = skirt_db(freq, transfer, mhz * 1e6)

    freq, zout = _column(folder, "output.txt", "zout_mag")
    figures[f"zout_{OUTPUT_MHZ:g}mhz_ohm"] = magnitude_at(freq, zout, OUTPUT_MHZ * 1e6)

    freq, gain = _column(folder, "supply.txt", "vm(out)")
    for khz in SUPPLY_KHZ:
        figures[f"psrr_{khz}khz_db"] = supply_rejection_db(freq, gain, khz * 1e3)

    # every load with the shaper's bandwidth and the phase margin of the follower's replica loop
    names = [f"pm_{load}p" for load in LOADS_PF]
    margins = _need(setting.run_generated(replica_deck(), "replica"), names, setting.folder / "replica" / "run.log")
    holds, centred = [], []
    for load, margin in zip(LOADS_PF, margins):
        freq, magnitude = _column(folder, f"load_{load}pf.txt", "vm(out)")
        band = find_band(freq, magnitude)
        rising = peak_above_band(freq, magnitude)
        figures[f"bw_{load}pf_mhz"] = band.bw / 1e6
        figures[f"fc_{load}pf_mhz"] = band.fc / 1e6
        figures[f"replica_pm_{load}pf_deg"] = margin
        holds.append(load_holds(band.bw / 1e6, margin, rising, limits))
        centred.append(holds[-1] and centre_low <= band.fc / 1e6 <= centre_high)
        print(f"load {load} pF: bw {band.bw / 1e6:.4g} MHz, fc {band.fc / 1e6:.4g} MHz, replica loop {margin:.4g} deg, "
              f"{'peak above the band, ' if rising else ''}{'holds' if holds[-1] else 'does not hold'}", file=sys.stderr)
    figures["load_max_pf"] = largest_load(LOADS_PF, holds)
    figures["load_centred_pf"] = largest_load(LOADS_PF, centred)
    return figures


def bench_code_inputs(setting):
    """VIL, VIH and the input current of the code pins at 1.08 and 1.32 V, at the corner's MOS section and temperature."""
    figures = {}
    for vdd in SUPPLIES:
        label = f"vdd_{vdd:g}".replace(".", "v")
        setting.run_generated(code_deck(vdd), label, {"vdd": vdd})
        folder = setting.folder / label
        pairs, low, high = [], [], []
        for pin in CODE_PINS:
            path = folder / sweep_file(pin)
            output = read_sweep(path, f"v(xdut.xdac.g{pin[-1]})", scale="v-sweep")
            current = read_sweep(path, f"i(v{pin})", scale="v-sweep")
            if not (abs(output.scale[0]) < 1e-9 and abs(output.scale[-1] - vdd) < 1e-6):
                raise InterfaceError(f"{path}: the sweep runs from {output.scale[0]:g} to {output.scale[-1]:g} V, not 0 to {vdd:g}")
            pairs.append(input_levels(output.scale, output.values, vdd))
            low.append(abs(current.values[0]))
            high.append(abs(current.values[-1]))
        name = f"{vdd:g}".replace(".", "v")
        vil, vih = worst_levels(pairs)
        figures[f"vil_{name}_v"] = vil
        figures[f"vih_{name}_v"] = vih
        figures[f"input_low_{name}_pa"] = max(low) * 1e12
        figures[f"input_high_{name}_pa"] = max(high) * 1e12
    return figures


BENCHES = {"pins": bench_pins, "code_inputs": bench_code_inputs}


# table

def value(run, name):
    if name not in run.figures:
        raise runs.RunError(f"{run.folder}: no figure {name}")
    return run.figures[name]


def number(figure):
    """Three significant digits with their trailing zeros, whole numbers from 100 up."""
    return f"{figure:.0f}" if abs(figure) >= 100 else f"{figure:#.3g}"


def load_text(load):
    return f"{load:g}" if load > 0 else f"none, {LOADS_PF[0]} pF fails"


PIN_ROWS = (
    ("IN", "input impedance at 1 MHz", "kOhm", "zin_1mhz_kohm"),
    ("IN", "phase at 1 MHz", "deg", "zin_1mhz_deg"),
    ("IN", "input impedance at 5 MHz", "kOhm", "zin_5mhz_kohm"),
    ("IN", "phase at 5 MHz", "deg", "zin_5mhz_deg"),
    ("IN", "input impedance at 15 MHz", "kOhm", "zin_15mhz_kohm"),
    ("IN", "phase at 15 MHz", "deg", "zin_15mhz_deg"),
    ("IN", "DC level", "V", "in_dc_v"),
    ("IN", "transimpedance at 5 MHz", "kOhm", "zt_5mhz_kohm"),
    ("IN", "full-scale input current at 5 MHz", "uApp", "full_scale_uapp"),
    ("OUT", "output impedance at 5 MHz", "Ohm", "zout_5mhz_ohm"),
    ("OUT", "DC level", "V", "out_dc_v"),
    ("OUT", "largest load tried that holds", "pF", "load_max_pf"),
    ("OUT", "largest load tried that holds with the centre in range", "pF", "load_centred_pf"),
    ("VDD", "supply rejection at 100 kHz", "dB", "psrr_100khz_db"),
    ("VDD", "supply rejection at 1 MHz", "dB", "psrr_1000khz_db"),
    ("VDD", "supply rejection at 5 MHz", "dB", "psrr_5000khz_db"),
    ("IN to OUT", "response at 1 MHz against the peak", "dB", "skirt_1mhz_db"),
    ("IN to OUT", "response at 15 MHz against the peak", "dB", "skirt_15mhz_db"),
)


CODE_ROWS = tuple(
    (f"{vdd:g} V", f"{vdd:g}".replace(".", "v"))
    for vdd in SUPPLIES
)


def pins_blocks(runs):
    codes = [str(int(value(runs[corner], "code"))) for corner in CORNERS]
    header = ["Pin", "Figure", "Unit", *(f"{corner}, code {code}" for corner, code in zip(CORNERS, codes))]
    rows = [[pin, text, unit, *(load_text(value(runs[corner], name)) if unit == "pF" else number(value(runs[corner], name))
                                 for corner in CORNERS)]
            for pin, text, unit, name in PIN_ROWS]
    low, high, margin = load_limits()
    centre_low, centre_high = centre_limits()
    loads = [[f"{load} pF", *(number(value(runs[corner], f"{figure}_{load}pf_mhz")) for corner in CORNERS
                              for figure in ("bw", "fc"))]
             for load in LOADS_PF]
    loads.append(["replica loop (deg)", *(item for corner in CORNERS for item in (
        number(min(value(runs[corner], f"replica_pm_{load}pf_deg") for load in LOADS_PF)), ""))])
    return [
        titled("Analog pins at each corner's trimmed code", header, rows),
        [f"Corners: {corner_text()}. Every figure is at the code that the trim search picks for the corner's process "
         "at 1.2 V and 27 C, with the element (5 pF from IN to VSS) and 2 pF at OUT. "
         f"The full-scale input current is the peak-to-peak current at 5 MHz that gives {FULL_SCALE_VPP * 1e3:g} mVpp at OUT, "
         "taken from the small-signal transimpedance at 5 MHz, so it leaves out the compression at full scale. "
         "Supply rejection is the attenuation from an AC source on VDD to OUT with no signal at IN, and the code pins "
         "that are high follow VDD. The input impedance leaves out the element's 5 pF, and the output impedance the load."],
        titled("Bandwidth and centre (MHz) against the load at OUT",
               ["Load", *(f"{corner} {figure}" for corner in CORNERS for figure in ("bw", "fc"))], loads),
        [f"A load holds when the bandwidth stays within the bw row's {low:g} to {high:g} MHz, the response does not "
         f"rise again above the band, and the follower's replica loop keeps {margin:g} degrees of phase margin (the "
         "stability_element row's limit). The margin is read with a Tian probe between the replica loop's error "
         "amplifier and the bias, as in the stability bench, with the buffer's input on REF and the load on its output, "
         "and the last row gives the least margin over the loads. The replica loop is the follower's only loop. Its "
         "source feedback is local to the device, so a follower that rings with its load shows as a peak above the "
         "band in the transfer. The trim code stays the one picked with 2 pF, so a larger load lowers the centre, and "
         "the pin table also gives the largest load that holds with the centre within the fc_pvt row's "
         f"{centre_low:g} to {centre_high:g} MHz."],
    ]


def corner_text(config=spice.ROOT / CONFIG):
    """The corners of the configuration as a reader needs them: MOS section, supply, temperature, R and C."""
    path = Path(config)
    if not path.is_file():
        raise InterfaceError(f"{path}: no such file")
    found = {corner["name"]: corner for corner in tomllib.loads(path.read_text()).get("corner", [])}
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise InterfaceError(f"{path}: no corner {', '.join(missing)}")
    parts = []
    for name in CORNERS:
        corner = found[name]
        passives = f", R and C {corner['res']}" if "res" in corner else ""
        parts.append(f"{name} ({corner['process']} MOS, {corner['vdd']:g} V, {corner['temp']:g} C{passives})")
    return ", ".join(parts[:-1]) + " and " + parts[-1]


def code_blocks(runs):
    header = ["Figure", "Unit", *CORNERS]
    rows = []
    for supply, name in CODE_ROWS:
        rows.append([f"VIL at {supply}", "V", *(number(value(runs[corner], f"vil_{name}_v")) for corner in CORNERS)])
        rows.append([f"VIH at {supply}", "V", *(number(value(runs[corner], f"vih_{name}_v")) for corner in CORNERS)])
    for supply, name in CODE_ROWS:
        rows.append([f"input current at 0 V, {supply}", "pA",
                     *(number(value(runs[corner], f"input_low_{name}_pa")) for corner in CORNERS)])
        rows.append([f"input current at VDD, {supply}", "pA",
                     *(number(value(runs[corner], f"input_high_{name}_pa")) for corner in CORNERS)])
    return [
        titled("Code inputs CODE4 to CODE0", header, rows),
        [f"Each pin is swept from 0 to VDD in {SWEEP_STEP * 1e3:g} mV steps with the other four held low, at the "
         f"corner's MOS section and temperature. VIL is the lowest input level at which a code inverter's output falls "
         f"through {HIGH_FRACTION:g} VDD and VIH the highest at which it falls through {LOW_FRACTION:g} VDD, over the five "
         "pins. The input current is the largest magnitude over the five pins, the gate current of the code inverter "
         "alone, and currents of a few pA lie near the simulator's current tolerance of 1 pA. The pins have no "
         "internal pull-up or pull-down, so every pin must be driven."],
    ]


def document(folder, commit):
    loaded = {(name, corner): runs.load_run(folder, name, corner) for name in BENCHES for corner in CORNERS}
    lines = [generated_line(COMMAND, f"the runs of {CONFIG}", runs.newest(loaded.values()), commit)]
    blocks = pins_blocks({corner: loaded["pins", corner] for corner in CORNERS})
    blocks += code_blocks({corner: loaded["code_inputs", corner] for corner in CORNERS})
    for block in blocks:
        lines += [""] + block
    return "\n".join(lines) + "\n"


def write_table(folder, out):
    text = document(folder, commit_label(("spice", "shaper")))
    Path(out).write_text(text)
    return text


def main(argv=None):
    return bench.main(argv, BENCHES, "python3 -m shaper.interface", "Benches of the macro's pins.",
                      bench.Table(write_table, TABLE))


if __name__ == "__main__":
    sys.exit(main())
