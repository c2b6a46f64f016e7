"""Block runs that give the model its parameters at one corner and code."""

import math
from pathlib import Path

from . import model, ports, spice
from .netlist import defines, read_netlist, subcircuit

LOW_HZ = 1e5
OMEGA = 2 * math.pi * model.FIT_HZ
ELEMENT = "5p"
ADC_LOAD = "2p"

SIGNAL = model.SIGNAL
LINE_PORTS = ("VPT", "STD", "STX", "PL", "NB", "PB")
DRIVEN = SIGNAL + model.LINES
HELD = SIGNAL + tuple(line.lower() for line in LINE_PORTS)


class BlockError(ValueError):
    pass


def terminations(shaper_text):
    """The front from the TIA into PORT1 (directly or through DRIVE), the primary's damping legs, Cp, Cs, the secondary legs and the wire loads
    of the shaper, by the nodes they sit on."""
    cell = subcircuit(shaper_text, "shaper")
    found = {"front": [], "damping": [], "cp": [], "cs": [], "legs": []}
    for part in cell.instances:
        nodes = [node.upper() for node in part.nodes[:2]]
        if part.cell in ("rppd", "cap_cmim") and set(nodes) in ({"TIA", "PORT1"}, {"TIA", "DRIVE"}, {"DRIVE", "PORT1"}):
            found["front"].append(part)
        elif part.cell == "cap_cmim" and nodes[0] in ("PORT1", "PORT2"):
            found["cp" if nodes[0] == "PORT1" else "cs"].append(part)
        elif part.cell == "rppd" and "PORT1" in nodes:
            found["damping"].append(part)
        elif part.cell == "rppd" and "PORT2" in nodes:
            found["legs"].append(part)
    empty = [name for name, parts in found.items() if not parts and name != "damping"]
    if empty:
        raise BlockError(f"shaper: no {', '.join(empty)} found among its instances")

    # wire loads are plain capacitors in the cell
    wires = {"PORT1": 0.0, "PORT2": 0.0, "TIA": 0.0}
    for part in cell.capacitors:
        node, ground = (node.upper() for node in part.nodes)
        if node in wires and ground == "VSS":
            wires[node] += spice_number(part.params)
    return found, wires


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    lower = text.lower()
    for suffix in sorted(SUFFIX, key=len, reverse=True):
        if lower.endswith(suffix):
            return float(lower[: -len(suffix)]) * SUFFIX[suffix]
    return float(lower)


def _complex(name, vector):
    return [f"let {name}_re = real({vector})", f"let {name}_im = imag({vector})", f"print {name}_re {name}_im"]


def held_copy(mcc, level, tag, driven=None, sensed=(), nets=None):
    """One mcc with every port held at its level, one port driven, the SENSED ports through noiseless current sensors."""
    nets = {"VDD": "vdd", "VSS": "0", **(nets or {})}
    lines = []
    for name in HELD:
        node = f"{name}_{tag}"
        if name.upper() in nets:
            continue
        if name in sensed:
            lines.append(f"vh{name}_{tag} h{name}_{tag} 0 dc {level[name]!r}")
            lines.append(f"vs{name}_{tag} {node} h{name}_{tag} dc 0")
            lines.append(f"hs{name}_{tag} s{name}_{tag} 0 vs{name}_{tag} 1")
        else:
            ac = " ac 1" if name == driven else ""
            lines.append(f"v{name}_{tag} {node} 0 dc {level[name]!r}{ac}")
    lines.append(f"xmcc_{tag} {' '.join(nets.get(port.upper(), f'{port.lower()}_{tag}') for port in mcc.ports)} mcc")
    return lines


def reference_caps(caps, options=""):
    """C1 and C2 again, alone and driven, at the sizes of the mcc's own capacitors."""
    lines = []
    for node, found in caps.items():
        lines.append(f"vref_{node.lower()} ref_{node.lower()} 0 dc 0 ac 1")
        for index, cap in enumerate(found):
            lines.append(f"xref_{node.lower()}_{index} ref_{node.lower()} 0 cap_cmim {cap.params}{options}")
    return lines


def held_levels(levels):
    missing = [name for name in HELD if f"level_{name}" not in levels]
    if missing:
        raise BlockError(f"levels deck printed no {', '.join(missing)}")
    return {name: levels[f"level_{name}"] for name in HELD}


def decks(netlist_path, shaper_path, levels, root):
    """Two decks with the blocks of the model, each held at the shaper's own dc levels: the ac runs and the noise runs."""
    text = read_netlist(netlist_path)
    mcc = subcircuit(text, "mcc")
    caps, legs = ports.passives(mcc)
    parts, wires = terminations(read_netlist(shaper_path))
    level = held_levels(levels)

    common = [f".include {Path(root) / 'spice' / 'tia.sp'}"]
    for block in ("bias", "vref", "buffer", "lines"):
        if not defines(text, block):
            common.append(f".include {Path(root) / 'spice' / f'{block}.sp'}")
    common.append("vdd vdd 0 {vdd}")

    # noise copy: the short-circuit current of each signal node through a noiseless sensor
    quiet = held_copy(mcc, level, "noise", sensed=SIGNAL) + ["vquiet quiet 0 dc 0 ac 1", "rquiet quiet 0 1k"]

    # mcc copies: every port held, one driven
    lines = [line for name in DRIVEN for line in held_copy(mcc, level, f"d{name}", driven=name)]

    # C1, C2 and the coupling legs alone
    lines += reference_caps(caps)
    lines.append(f"vleg leg 0 dc {level['cpl']!r} ac 1")
    for index, leg in enumerate(legs):
        ends = {"CPL": "leg", "VDD": "vdd", "VSS": "0"}
        lines.append(f"xleg_{index} {' '.join(ends[node.upper()] for node in leg.nodes)} rppd {leg.params}")

    # one line filter, its input held
    for name in LINE_PORTS:
        lines.append(f"vline_{name.lower()} line_{name.lower()} 0 dc {level[name.lower()]!r}")
        ac = " ac 1" if name == "NB" else ""
        lines.append(f"vfilt_{name.lower()} filt_{name.lower()} 0 dc {level[name.lower()]!r}{ac}")
    lines.append("xline " + " ".join(f"line_{name.lower()}" for name in ("NB", "PB", "PL", "STX", "STD", "VPT"))
                 + " " + " ".join(f"filt_{name.lower()}" for name in ("NB", "PB", "PL", "STX", "STD", "VPT")) + " vdd 0 lines")

    # tia: a drives the input with its front into held PORT1, b drives the output
    alone, lines = lines, []
    for tag in ("a", "b"):
        lines.append(f"xbias_t{tag} vdd 0 nb_t{tag} pb_t{tag} bias")
        lines.append(f"xvref_t{tag} vdd 0 ref_t{tag} vref")
        lines.append(f"xtia_{tag} in_{tag} tia_{tag} tia_{tag} ref_t{tag} nb_t{tag} pb_t{tag} vdd 0 tia")
        lines.append(f"cel_{tag} in_{tag} 0 {ELEMENT}")
        lines.append(f"cw_{tag} tia_{tag} 0 {wires['TIA']!r}")
        ends = {"TIA": f"tia_{tag}", "DRIVE": f"drive_{tag}", "PORT1": f"p1_{tag}", "VSS": "0"}
        for index, part in enumerate(parts["front"]):
            lines.append(f"xfront_{tag}{index} {' '.join(ends[node.upper()] for node in part.nodes)} {part.cell} {part.params}")
        lines.append(f"vp1_{tag} p1_{tag} 0 dc {level['port1']!r}")
    lines.append("iin_a 0 in_a dc 0 ac 1")
    lines.append("iout_b 0 tia_b dc 0 ac 1")
    tia, lines = lines, []

    # the tanks' capacitors with their wire loads, and the secondary legs
    for tag, node, key in (("cp", "PORT1", "cp"), ("cs", "PORT2", "cs")):
        lines.append(f"v{tag} {tag} 0 dc {level[node.lower()]!r} ac 1")
        for index, part in enumerate(parts[key]):
            ends = {node: tag, "VSS": "0", "VDD": "vdd"}
            lines.append(f"x{tag}_{index} {' '.join(ends[item.upper()] for item in part.nodes)} cap_cmim {part.params}")
        lines.append(f"cw{tag} {tag} 0 {wires[node]!r}")
    for tag, node, key in (("legs", "PORT2", "legs"), ("damping", "PORT1", "damping")):
        lines.append(f"v{tag} {tag} 0 dc {level[node.lower()]!r} ac 1")
        for index, part in enumerate(parts[key]):
            ends = {node: tag, "VSS": "0", "VDD": "vdd"}
            lines.append(f"x{tag}_{index} {' '.join(ends[item.upper()] for item in part.nodes)} rppd {part.params}")

    # buffer with the adc's load
    lines.append("xbias_u vdd 0 nb_u pb_u bias")
    lines.append(f"vp2_u p2_u 0 dc {level['port2']!r} ac 1")
    lines.append("xbuf_u p2_u out_u nb_u vdd 0 buffer")
    lines.append(f"cadc_u out_u 0 {ADC_LOAD}")
    buffer, lines = lines, []

    # noise at the band, one analysis for each output, in a deck of its own so that the plots are noise1 to noise14 and the large ac deck is not solved again for each
    noise = [".control"]
    analyses = [(f"v(s{node}_noise)", "vquiet", f"noise_{node}") for node in SIGNAL]
    analyses += [("v(tia_a)", "iin_a", "noise_tia"), ("v(out_u)", "vp2_u", "noise_buffer")]
    for index, (output, source, name) in enumerate(analyses):
        spectrum = "onoise_spectrum" if name.startswith("noise_") and name[6:] in SIGNAL else "inoise_spectrum"
        noise += [
            f"noise {output} {source} lin 3 {0.98 * model.FIT_HZ:g} {1.02 * model.FIT_HZ:g} 1",
            f"setplot noise{2 * index + 1}",
            f"let {name} = {spectrum}[1]",
            f"print {name}",
        ]

    noise += [".endc", ".end"]

    # low frequency: the transconductances and the tia's gain
    lines += [".control", f"ac lin 1 {LOW_HZ:g} {LOW_HZ:g}"]
    for vdta, (p, n, zp, _, xp) in model.CONNECTIONS.items():
        lines += _complex(f"low_{zp}_{n}", f"-i(v{zp}_d{n})")
        lines += _complex(f"low_{xp}_{zp}", f"-i(v{xp}_d{zp})")
    lines += _complex("low_tia", "v(tia_a)")
    lines += _complex("low_tia_b", "v(tia_b)")
    lines += _complex("low_rp", "i(vp1_b)")

    # the band
    lines.append(f"ac lin 1 {model.FIT_HZ:g} {model.FIT_HZ:g}")
    for driven in DRIVEN:
        for node in DRIVEN:
            lines += _complex(f"y_{node}_{driven}", f"-i(v{node}_d{driven})")
    for node in caps:
        lines += _complex(f"y_ref_{node.lower()}", f"-i(vref_{node.lower()})")
    lines += _complex("y_leg", "-i(vleg)")
    lines += _complex("y_line", "-i(vfilt_nb)")
    lines += _complex("tia_a", "v(tia_a)") + _complex("tia_b", "v(tia_b)") + _complex("rp_b", "i(vp1_b)")
    lines += _complex("y_cp", "-i(vcp)") + _complex("y_cs", "-i(vcs)") + _complex("y_legs", "-i(vlegs)") + _complex("y_damping", "-i(vdamping)")
    lines += _complex("buffer", "v(out_u)") + _complex("y_buffer", "-i(vp2_u)")

    lines += [".endc", ".end"]
    ac_deck = ["model block runs, ac"] + common + alone + tia + buffer + lines
    noise_deck = ["model block runs, noise"] + common + quiet + tia + buffer + noise
    return "\n".join(ac_deck) + "\n", "\n".join(noise_deck) + "\n"


def _value(found, name):
    try:
        return complex(found[f"{name}_re"], found[f"{name}_im"])
    except KeyError:
        raise BlockError(f"block deck printed no {name}") from None


def _split(values, stem, admittance):
    values[f"{stem}_g_s"] = admittance.real
    values[f"{stem}_c_f"] = admittance.imag / OMEGA


def _gain(values, stem, ratio):
    values[stem] = ratio.real
    values[f"{stem}_tau_s"] = -ratio.imag / (OMEGA * ratio.real)


def parameters(found, temperature_k):
    """Model parameters from the printed figures of the block deck."""
    values = {"temperature_k": temperature_k}

    def y(node, driven):
        return _value(found, f"y_{node}_{driven}")

    # tia: open-circuit gain and output impedance, from the two drives; the front is the impedance between the
    # tia's output and PORT1, a series capacitor where its reactance is capacitive
    front_low = _value(found, "low_tia_b") / _value(found, "low_rp")
    front = _value(found, "tia_b") / _value(found, "rp_b")
    output = _value(found, "tia_b") / (1 - _value(found, "rp_b"))
    open_low = _value(found, "low_tia") * (1 + (_value(found, "low_tia_b") / (1 - _value(found, "low_rp"))) / front_low)
    open_band = _value(found, "tia_a") * (1 + output / front)
    values["tia_rt_ohm"] = -open_low.real
    denominator = -values["tia_rt_ohm"] / open_band
    if not 0 < denominator.real < 1 or denominator.imag <= 0:
        raise BlockError(f"the tia's response at {model.FIT_HZ:g} Hz is no two-pole low-pass: {open_band:.4g}")
    detuning = math.sqrt(1 - denominator.real)
    values["tia_fn_hz"] = model.FIT_HZ / detuning
    values["tia_q"] = detuning / denominator.imag
    values["tia_ro_ohm"] = output.real
    values["tia_lo_h"] = output.imag / OMEGA
    if front.real <= 0:
        raise BlockError(f"the front's resistance at {model.FIT_HZ:g} Hz is not positive: {front:.4g} Ohm")
    values["front_r_ohm"] = front.real
    values["front_c_f"] = -1 / (OMEGA * front.imag) if front.imag < 0 else 0.0

    # tanks
    values["cp_f"] = _value(found, "y_cp").imag / OMEGA
    values["cs_f"] = _value(found, "y_cs").imag / OMEGA
    values["rs_ohm"] = 1 / _value(found, "y_legs").real
    values["damping_g_s"] = _value(found, "y_damping").real

    # buffer
    gain = _value(found, "buffer")
    if gain.imag >= 0:
        raise BlockError(f"the buffer leads at {model.FIT_HZ:g} Hz: {gain:.4g}")
    slope = -gain.imag / gain.real
    values["buffer_gain"] = abs(gain) * math.sqrt(1 + slope**2)
    values["buffer_pole_hz"] = model.FIT_HZ / slope
    _split(values, "buffer", _value(found, "y_buffer"))

    # mcc: C1, C2, the coupling legs and the line filter alone
    values["c1_f"] = _value(found, "y_ref_cn1").imag / OMEGA
    values["c2_f"] = _value(found, "y_ref_cn2").imag / OMEGA
    values["coupling_g_s"] = _value(found, "y_leg").real
    _split(values, "line", _value(found, "y_line"))

    # each vdta, its gains against the transconductances at low frequency
    for vdta, (p, n, zp, zn, xp) in model.CONNECTIONS.items():
        gmf = _value(found, f"low_{zp}_{n}").real
        gms = -_value(found, f"low_{xp}_{zp}").real
        if gmf <= 0 or gms <= 0:
            raise BlockError(f"{vdta}: gmF {gmf:g} S or gmS {gms:g} S is not positive")
        values[f"{vdta}_gmf_s"], values[f"{vdta}_gms_s"] = gmf, gms
        _gain(values, f"{vdta}_beta_fp_n", y(zp, n) / gmf)
        _gain(values, f"{vdta}_beta_fp_p", -y(zp, p) / gmf)
        _gain(values, f"{vdta}_beta_fn", -y(zn, n) / gmf)
        _gain(values, f"{vdta}_beta_sp", -y(xp, zp) / gms)

        # the flat extraction sums the ports that share a node, as eqs. 27 to 29 do
        _split(values, f"{vdta}_zp", y(zp, zp))
        _split(values, f"{vdta}_xp", y(xp, xp) - 1j * OMEGA * values[f"c{vdta[-1]}_f"])
        for port in ("p", "n", "zn"):
            _split(values, f"{vdta}_{port}", 0j)
        _split(values, f"{vdta}_return", y(zn, zp))
        _split(values, f"{vdta}_inputs", y(n, p))

    # coupling node: what eq. 29 leaves beside R, once the P inputs' own gains into ZN are taken out
    inputs = sum(values[f"{vdta}_gmf_s"] * (values[f"{vdta}_beta_fn"] * (1 - 1j * OMEGA * values[f"{vdta}_beta_fn_tau_s"]))
                 for vdta in model.CONNECTIONS)
    _split(values, "cpl", y("cpl", "cpl") - values["coupling_g_s"] - inputs)

    # bias lines
    for line in model.LINES:
        _split(values, line, y(line, line))
        for node in SIGNAL:
            _split(values, f"{node}_from_{line}", y(node, line))
            _split(values, f"{line}_from_{node}", y(line, node))

    # noise densities, squared
    for name in ["tia", "buffer"] + list(SIGNAL):
        if f"noise_{name}" not in found:
            raise BlockError(f"block deck printed no noise_{name}")
    values["noise_tia_a2"] = found["noise_tia"] ** 2
    values["noise_buffer_v2"] = found["noise_buffer"] ** 2
    for node in SIGNAL:
        values[f"noise_{node}_a2"] = found[f"noise_{node}"] ** 2
    return model.check(values, "block runs")


def code_sweep_deck(netlist_path, levels, root, codes, vdd):
    """The gmS stages and X+ nodes of the mcc at every code, its ports held at the reference code's levels.

    STX and PL come from a DAC, as they follow the code, and a large capacitor holds them at AC ground
    as the held lines are in the block deck."""
    text = read_netlist(netlist_path)
    mcc = subcircuit(text, "mcc")
    level = held_levels(levels)
    lines = ["model block runs, code sweep"]
    if not defines(text, "dac"):
        lines.append(f".include {Path(root) / 'spice' / 'dac.sp'}")
    lines.append("vdd vdd 0 {vdd}")
    lines += [f"vc{bit} code{bit} 0 dc 0" for bit in range(5)]
    lines.append("vnb_dac nb_dac 0 dc " + repr(level["nb"]))
    lines.append("vpb_dac pb_dac 0 dc " + repr(level["pb"]))
    lines.append("xdac code4 code3 code2 code1 code0 vpt_dac std_dac stx_dac pl_dac nb_dac pb_dac vdd 0 dac")
    lines.append("cstx_dac stx_dac 0 1")
    lines.append("cpl_dac pl_dac 0 1")

    for name in ("port1", "port2", "cn1", "cn2"):
        lines += held_copy(mcc, level, f"d{name}", driven=name, nets={"STX": "stx_dac", "PL": "pl_dac"})

    lines.append(".control")
    for code in codes:
        for bit in range(5):
            lines.append(f"alter vc{bit} dc = {vdd * ((code >> bit) & 1)!r}")
        lines.append(f"ac lin 1 {model.FIT_HZ:g} {model.FIT_HZ:g}")
        for vdta, (p, n, zp, zn, xp) in model.CONNECTIONS.items():
            lines += _complex(f"y_{xp}_{zp}_code{code}", f"-i(v{xp}_d{zp})")
            lines += _complex(f"y_{xp}_{xp}_code{code}", f"-i(v{xp}_d{xp})")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def at_code(values, found, code, reference):
    """Parameters at CODE: the reference set, measured at code REFERENCE, with each VDTA's gmS stage and X+ node
    from the code sweep. gmS scales with the in-phase part of the stage's transadmittance at the band."""
    result = dict(values)
    for vdta, (p, n, zp, zn, xp) in model.CONNECTIONS.items():
        admittance = -_value(found, f"y_{xp}_{zp}_code{code}")
        base = -_value(found, f"y_{xp}_{zp}_code{reference}")
        if admittance.real <= 0 or base.real <= 0:
            raise BlockError(f"{vdta}: gmS at code {code} or {reference} is not positive")
        gms = values[f"{vdta}_gms_s"] * admittance.real / base.real
        result[f"{vdta}_gms_s"] = gms
        _gain(result, f"{vdta}_beta_sp", admittance / gms)
        _split(result, f"{vdta}_xp", _value(found, f"y_{xp}_{xp}_code{code}") - 1j * OMEGA * values[f"c{vdta[-1]}_f"])
    return result


def mismatch_deck(netlist_path, levels):
    """The gmS stages and C1, C2 of one mismatch sample; the capacitors take the kit's mismatch switch."""
    text = read_netlist(netlist_path)
    mcc = subcircuit(text, "mcc")
    caps, _ = ports.passives(mcc)
    level = held_levels(levels)
    lines = ["model block runs, one mismatch sample", "vdd vdd 0 {vdd}"]
    for name in ("port1", "port2"):
        lines += held_copy(mcc, level, f"d{name}", driven=name)

    # the kit leaves a cap_cmim without mismatch unless mm_ok=1
    lines += reference_caps(caps, " mm_ok=1")

    lines += [".control", f"ac lin 1 {LOW_HZ:g} {LOW_HZ:g}"]
    for vdta, (p, n, zp, zn, xp) in model.CONNECTIONS.items():
        lines += _complex(f"low_{xp}_{zp}", f"-i(v{xp}_d{zp})")
    lines.append(f"ac lin 1 {model.FIT_HZ:g} {model.FIT_HZ:g}")
    for node in caps:
        lines += _complex(f"y_ref_{node.lower()}", f"-i(vref_{node.lower()})")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def mismatch_figures(found):
    """gmS1, gmS2, C1 and C2 of one sample."""
    figures = {}
    for vdta, (p, n, zp, zn, xp) in model.CONNECTIONS.items():
        figures[f"{vdta}_gms_s"] = -_value(found, f"low_{xp}_{zp}").real
    figures["c1_f"] = _value(found, "y_ref_cn1").imag / OMEGA
    figures["c2_f"] = _value(found, "y_ref_cn2").imag / OMEGA
    return figures
