import math
from pathlib import Path

import numpy as np

from .band import find_band

BOLTZMANN = 1.380649e-23

# where the block runs are fitted, and the sweep the centre frequency is read from
FIT_HZ = 5e6
SWEEP_HZ = np.geomspace(1e6, 20e6, 601)

# ports of one VDTA; X- goes to VDD in the mcc and is left out
P, N, ZP, ZN, XP = range(5)

# nodes of the network
NODES = ("port1", "port2", "cn1", "cn2", "cpl", "nb", "pb")
SIGNAL = NODES[:5]
LINES = ("nb", "pb")
INDEX = {node: index for index, node in enumerate(NODES)}

# each VDTA on the mcc's nodes, in the order P, N, ZP, ZN, X+
CONNECTIONS = {
    "vdta1": ("cpl", "cn1", "port1", "cpl", "cn1"),
    "vdta2": ("cpl", "cn2", "port2", "cpl", "cn2"),
}

VDTA_GAINS = ("beta_fp_p", "beta_fp_n", "beta_fn", "beta_sp")
VDTA_ADMITTANCES = ("p", "n", "zp", "zn", "xp", "return", "inputs")


def _admittance_names(stem):
    return [f"{stem}_g_s", f"{stem}_c_f"]


def parameter_names():
    names = ["temperature_k"]
    names += ["tia_rt_ohm", "tia_fn_hz", "tia_q", "tia_ro_ohm", "tia_lo_h"]
    names += ["front_r_ohm", "front_c_f", "damping_g_s", "cp_f", "cs_f", "rs_ohm"]
    names += ["buffer_gain", "buffer_pole_hz"] + _admittance_names("buffer")
    names += ["c1_f", "c2_f", "coupling_g_s"] + _admittance_names("cpl")
    names += _admittance_names("line")
    for vdta in CONNECTIONS:
        names += [f"{vdta}_gmf_s", f"{vdta}_gms_s"]
        for gain in VDTA_GAINS:
            names += [f"{vdta}_{gain}", f"{vdta}_{gain}_tau_s"]
        for port in VDTA_ADMITTANCES:
            names += _admittance_names(f"{vdta}_{port}")
    for line in LINES:
        names += _admittance_names(line)
        for node in SIGNAL:
            names += _admittance_names(f"{node}_from_{line}") + _admittance_names(f"{line}_from_{node}")
    names += ["noise_tia_a2", "noise_buffer_v2"] + [f"noise_{node}_a2" for node in SIGNAL]
    return names


class ParameterError(ValueError):
    pass


def read_parameters(path):
    """Model parameters from a file of 'name = value' lines; every name must be there exactly once."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such parameter file")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        text = line.split("#")[0].strip()
        if not text:
            continue
        name, equals, value = text.partition("=")
        name = name.strip()
        if not equals or not name or " " in name:
            raise ParameterError(f"{path}, line {number}: not 'name = value': {line.strip()!r}")
        try:
            number_value = float(value)
        except ValueError:
            raise ParameterError(f"{path}, line {number}: {name} = {value.strip()!r} is no number") from None
        if not math.isfinite(number_value):
            raise ParameterError(f"{path}, line {number}: {name} is not finite")
        if name in values:
            raise ParameterError(f"{path}, line {number}: {name} is given twice")
        values[name] = number_value
    check(values, path)
    return values


def check(values, where="parameters"):
    expected = parameter_names()
    missing = [name for name in expected if name not in values]
    unknown = sorted(set(values) - set(expected))
    if missing:
        raise ParameterError(f"{where}: missing {', '.join(missing[:8])}{' and more' if len(missing) > 8 else ''}")
    if unknown:
        raise ParameterError(f"{where}: unknown {', '.join(unknown[:8])}")
    for name in ("front_c_f", "damping_g_s"):
        if values[name] < 0:
            raise ParameterError(f"{where}: {name} = {values[name]:g} must not be negative")
    for name in ("temperature_k", "tia_rt_ohm", "tia_fn_hz", "tia_q", "front_r_ohm", "cp_f", "cs_f", "rs_ohm",
                 "buffer_gain", "c1_f", "c2_f", "coupling_g_s", "vdta1_gmf_s", "vdta2_gmf_s", "vdta1_gms_s", "vdta2_gms_s"):
        if values[name] <= 0:
            raise ParameterError(f"{where}: {name} = {values[name]:g} must be positive")
    return values


def write_parameters(path, values, comments=()):
    check(values, path)
    lines = [f"# {comment}" for comment in comments]
    lines += [f"{name} = {values[name]!r}" for name in parameter_names()]
    Path(path).write_text("\n".join(lines) + "\n")


# building blocks

def admittance(values, stem, s):
    return values[f"{stem}_g_s"] + s * values[f"{stem}_c_f"]


def gain(values, stem, s):
    """A tracking gain with its phase at the band written as a small delay, beta (1 - s tau)."""
    return values[stem] * (1 - s * values[f"{stem}_tau_s"])


def vdta_port_matrix(values, vdta, s):
    """Currents into P, N, ZP, ZN and X+ for unit port voltages.

    Eq. 16 of the VDTA paper gives the currents that the Z and X outputs deliver, so they enter with a
    minus sign. Each input drives ZP with its own gain, because the gmF stage rejects the common mode of
    P and N only in part. Two terms lie outside eq. 16: the share of ZP's conductance that comes back
    through ZN, and the coupling of the inputs through the pair's common source."""
    s = np.asarray(s, dtype=complex)
    gmf, gms = values[f"{vdta}_gmf_s"], values[f"{vdta}_gms_s"]
    matrix = np.zeros(s.shape + (5, 5), dtype=complex)

    matrix[..., ZP, P] = -gain(values, f"{vdta}_beta_fp_p", s) * gmf
    matrix[..., ZP, N] = gain(values, f"{vdta}_beta_fp_n", s) * gmf
    matrix[..., ZN, P] = gain(values, f"{vdta}_beta_fn", s) * gmf
    matrix[..., ZN, N] = -gain(values, f"{vdta}_beta_fn", s) * gmf
    matrix[..., XP, ZP] = -gain(values, f"{vdta}_beta_sp", s) * gms

    # parasitics of fig. 5
    for port, stem in ((P, "p"), (N, "n"), (ZP, "zp"), (ZN, "zn"), (XP, "xp")):
        matrix[..., port, port] += admittance(values, f"{vdta}_{stem}", s)
    matrix[..., ZN, ZP] += admittance(values, f"{vdta}_return", s)
    matrix[..., N, P] += admittance(values, f"{vdta}_inputs", s)
    return matrix


def tia_transimpedance(values, s):
    """Open-circuit output of the TIA per unit input current, inverting, with two poles."""
    omega = 2 * math.pi * values["tia_fn_hz"]
    return -values["tia_rt_ohm"] / (1 + s / (omega * values["tia_q"]) + (s / omega) ** 2)


def tia_output_impedance(values, s):
    return values["tia_ro_ohm"] + s * values["tia_lo_h"]


def buffer_gain(values, s):
    return values["buffer_gain"] / (1 + s / (2 * math.pi * values["buffer_pole_hz"]))


def mcc_matrix(values, s):
    """Nodal admittance of the mcc with its bias lines NB and PB, which are no AC ground at the band."""
    s = np.asarray(s, dtype=complex)
    matrix = np.zeros(s.shape + (len(NODES), len(NODES)), dtype=complex)
    for vdta, nodes in CONNECTIONS.items():
        ports = vdta_port_matrix(values, vdta, s)
        for row, row_node in enumerate(nodes):
            for column, column_node in enumerate(nodes):
                matrix[..., INDEX[row_node], INDEX[column_node]] += ports[..., row, column]

    # C1, C2 and the coupling node of eqs. 27 to 29
    matrix[..., INDEX["cn1"], INDEX["cn1"]] += s * values["c1_f"]
    matrix[..., INDEX["cn2"], INDEX["cn2"]] += s * values["c2_f"]
    matrix[..., INDEX["cpl"], INDEX["cpl"]] += values["coupling_g_s"] + admittance(values, "cpl", s)

    # bias lines, each behind its own filter
    for line in LINES:
        index = INDEX[line]
        matrix[..., index, index] += admittance(values, "line", s) + admittance(values, line, s)
        for node in SIGNAL:
            matrix[..., INDEX[node], index] += admittance(values, f"{node}_from_{line}", s)
            matrix[..., index, INDEX[node]] += admittance(values, f"{line}_from_{node}", s)
    return matrix


def front_admittance(values, s):
    """Drive from the TIA's output into PORT1: the TIA's output impedance, the front's series resistance and,
    where there is one, its series capacitor."""
    impedance = tia_output_impedance(values, s) + values["front_r_ohm"]
    if values["front_c_f"] > 0:
        impedance = impedance + 1 / (s * values["front_c_f"])
    return 1 / impedance


def network(values, freq):
    """Nodal matrix of the whole shaper and its drive: the Norton current of the TIA and its front into PORT1 per unit input current."""
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    matrix = mcc_matrix(values, s)
    front = front_admittance(values, s)
    port1, port2 = INDEX["port1"], INDEX["port2"]
    matrix[..., port1, port1] += front + s * values["cp_f"] + values["damping_g_s"]
    matrix[..., port2, port2] += s * values["cs_f"] + 1 / values["rs_ohm"] + admittance(values, "buffer", s)
    drive = np.zeros(s.shape + (len(NODES),), dtype=complex)
    drive[..., port1] = tia_transimpedance(values, s) * front
    return matrix, drive, s


def node_voltages(values, freq):
    """Every node of the network and the TIA's output, per unit input current."""
    matrix, drive, s = network(values, freq)
    nodes = np.linalg.solve(matrix, drive[..., None])[..., 0]
    open_circuit = tia_transimpedance(values, s)
    current = (open_circuit - nodes[..., INDEX["port1"]]) * front_admittance(values, s)
    return nodes, open_circuit - tia_output_impedance(values, s) * current


def transfer(values, freq):
    """OUT over the element current, in ohms."""
    nodes, _ = node_voltages(values, freq)
    return buffer_gain(values, 2j * math.pi * np.asarray(freq, dtype=float)) * nodes[..., INDEX["port2"]]


def injection_to_out(values, freq, node):
    """OUT per unit current injected into one node of the network, in ohms, the element's current source at zero."""
    if node not in INDEX:
        raise ValueError(f"no node {node!r} in the network, which has {', '.join(NODES)}")
    matrix, _, s = network(values, freq)
    injected = np.zeros(s.shape + (len(NODES),), dtype=complex)
    injected[..., INDEX[node]] = 1
    nodes = np.linalg.solve(matrix, injected[..., None])[..., 0]
    return buffer_gain(values, s) * nodes[..., INDEX["port2"]]


def tia_voltage_to_out(values, freq):
    """OUT per unit voltage at the TIA's output, measured with PORT1 held.

    With PORT1 held the voltage drives the front's own impedance alone, so its short-circuit current into PORT1
    is the voltage over that impedance, and the TIA's output impedance stays in the network as before."""
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    impedance = values["front_r_ohm"] + (1 / (s * values["front_c_f"]) if values["front_c_f"] > 0 else 0)
    return injection_to_out(values, freq, "port1") / impedance


def band(values, freq=SWEEP_HZ):
    return find_band(freq, np.abs(transfer(values, freq)))


def levels(values, freqs):
    """Output amplitudes per unit input current at the given tones."""
    return np.abs(transfer(values, np.asarray(freqs, dtype=float)))


def noise(values, freq):
    """Input-referred noise current density, in A/rtHz.

    The block runs give each source's density at the band, so the figure holds near FIT_HZ. The mcc's
    short-circuit noise currents are taken as uncorrelated."""
    matrix, drive, s = network(values, freq)
    thermal = 4 * BOLTZMANN * values["temperature_k"]
    inverse = np.linalg.inv(matrix)
    to_out = buffer_gain(values, s)[..., None] * inverse[..., INDEX["port2"], :]
    signal = to_out[..., INDEX["port1"]] * drive[..., INDEX["port1"]]

    # current sources at the nodes
    sources = np.zeros(s.shape + (len(NODES),))
    front = front_admittance(values, s)
    sources[..., INDEX["port1"]] = thermal * (front.real + values["damping_g_s"])
    sources[..., INDEX["port2"]] = thermal / values["rs_ohm"]
    for node in SIGNAL:
        sources[..., INDEX[node]] += values[f"noise_{node}_a2"]
    for line in LINES:
        sources[..., INDEX[line]] += thermal * values["line_g_s"]

    output = np.sum(np.abs(to_out) ** 2 * sources, axis=-1)
    output += np.abs(signal) ** 2 * values["noise_tia_a2"]
    output += np.abs(buffer_gain(values, s)) ** 2 * values["noise_buffer_v2"]
    return np.sqrt(output) / np.abs(signal)


def own_losses(values, freq=FIT_HZ):
    """Each C node's and each port's own conductance in percent of its node's admittance: gmS at a C node, w0 C at a port."""
    omega = 2 * math.pi * freq
    return {
        "loss_cn1_pct": 100 * values["vdta1_xp_g_s"] / values["vdta1_gms_s"],
        "loss_cn2_pct": 100 * values["vdta2_xp_g_s"] / values["vdta2_gms_s"],
        "loss_port1_pct": 100 * values["vdta1_zp_g_s"] / (omega * (values["cp_f"] + values["front_c_f"])),
        "loss_port2_pct": 100 * values["vdta2_zp_g_s"] / (omega * values["cs_f"]),
    }


def mcc_impedance(values, freq):
    """Two-port impedance of the mcc at PORT1 and PORT2 (eq. 4), the bias lines behind their filters."""
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    matrix = mcc_matrix(values, s)
    ports = [INDEX["port1"], INDEX["port2"]]
    inner = [index for index in range(len(NODES)) if index not in ports]
    outer = matrix[..., ports, :][..., :, ports]
    across = matrix[..., ports, :][..., :, inner]
    back = matrix[..., inner, :][..., :, ports]
    rest = matrix[..., inner, :][..., :, inner]
    reduced = outer - across @ np.linalg.solve(rest, back)
    return np.linalg.inv(reduced)


def inductances(values, freq=FIT_HZ):
    """Lp, Ls, M12, M21 and k of eqs. 30 to 36 from the two-port at one frequency."""
    impedance = mcc_impedance(values, freq)
    s = 2j * math.pi * freq
    lp, ls = (impedance[0, 0] / s).real, (impedance[1, 1] / s).real
    m12, m21 = (impedance[0, 1] / s).real, (impedance[1, 0] / s).real
    return {"lp": lp, "ls": ls, "m12": m12, "m21": m21, "k": math.sqrt(m12 * m21 / (lp * ls))}


def ideal(c1, c2, gmf1, gmf2, gms1, gms2, resistance, rp, cp, rs, cs, temperature_k=300.15):
    """Parameters of the ideal filter: VDTAs of eq. 1, an ideal current drive with Rp across the primary and an
    ideal follower, bias lines at AC ground."""
    values = {name: 0.0 for name in parameter_names()}
    values.update(
        temperature_k=temperature_k,
        tia_rt_ohm=rp, tia_fn_hz=1e15, tia_q=1.0,
        front_r_ohm=rp, cp_f=cp, cs_f=cs, rs_ohm=rs,
        buffer_gain=1.0, buffer_pole_hz=1e15,
        c1_f=c1, c2_f=c2, coupling_g_s=1 / resistance,
        line_g_s=1.0,
        vdta1_gmf_s=gmf1, vdta2_gmf_s=gmf2, vdta1_gms_s=gms1, vdta2_gms_s=gms2,
    )
    for vdta in CONNECTIONS:
        for name in VDTA_GAINS:
            values[f"{vdta}_{name}"] = 1.0
    return check(values)


def capacitive_drive(values, capacitance, damping_ohm, series_ohm=1.0):
    """The same network with the primary driven through a series capacitor and damped by a resistor to AC ground.

    The total capacitance at PORT1 stays what it was, so cp_f loses the drive capacitor."""
    if not 0 < capacitance < values["cp_f"]:
        raise ParameterError(f"drive capacitor {capacitance:g} F must be positive and below cp_f = {values['cp_f']:g} F")
    changed = dict(values, front_r_ohm=series_ohm, front_c_f=capacitance,
                   cp_f=values["cp_f"] - capacitance, damping_g_s=1 / damping_ohm)
    return check(changed)


def tank_loads(values, freq=FIT_HZ):
    """Capacitance and the conductances that load each port at one frequency, in F and S.

    A tank's capacitance is the port's own with Cp and the drive capacitor (primary) or Cs and the follower's input
    (secondary). Its loads are the legs, the port's own conductance, the drive's share (the real part of the series
    drive's admittance, primary only) or the follower's, and the rest of the mcc as the port sees it with the other
    port open and both ports' own admittances taken out: the real part of 1 / Z11 or 1 / Z22, which is the C node's
    loss carried through the gyrator, with the shares of the coupling node and of the lines NB and PB."""
    omega = 2 * math.pi * freq

    # the ports' own admittances come out first, so that the open port loads neither tank
    bare = dict(values, **{f"{vdta}_zp_{part}": 0.0 for vdta in CONNECTIONS for part in ("g_s", "c_f")})
    impedance = mcc_impedance(bare, freq)
    inner = [(1 / impedance[index, index]).real for index in (0, 1)]
    primary = {
        "capacitance_f": values["cp_f"] + values["front_c_f"] + values["vdta1_zp_c_f"],
        "legs_s": values["damping_g_s"],
        "own_s": values["vdta1_zp_g_s"],
        "drive_s": float(front_admittance(values, 1j * omega).real),
        "mcc_s": float(inner[0]),
    }
    secondary = {
        "capacitance_f": values["cs_f"] + values["buffer_c_f"] + values["vdta2_zp_c_f"],
        "legs_s": 1 / values["rs_ohm"],
        "own_s": values["vdta2_zp_g_s"],
        "drive_s": values["buffer_g_s"],
        "mcc_s": float(inner[1]),
    }
    return {"primary": primary, "secondary": secondary}


def tank_q(values, freq=None):
    """Loaded Q of the primary and secondary tanks at the model's centre frequency, k, and kQ = k sqrt(Qp Qs).

    The Q of a tank is w0 times its capacitance over the sum of its loads (tank_loads), both at w0, so that kQ = 1
    is critical coupling of the two tanks as loaded. k is the two-port's at FIT_HZ (inductances)."""
    freq = band(values).fc if freq is None else freq
    omega = 2 * math.pi * freq
    loads = tank_loads(values, freq)
    q = {}
    for name, tank in (("qp", loads["primary"]), ("qs", loads["secondary"])):
        conductance = sum(value for key, value in tank.items() if key.endswith("_s"))
        if conductance <= 0:
            raise ParameterError(f"the {name[1]} tank's loads add up to {conductance:g} S, so it has no Q")
        q[name] = float(omega * tank["capacitance_f"] / conductance)
    coupling = inductances(values)["k"]
    return {**q, "k": coupling, "kq": coupling * math.sqrt(q["qp"] * q["qs"])}
