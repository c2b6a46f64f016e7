import math
from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class CoupledPair:
    omega0: float
    q: float
    k: float

    @property
    def f0(self):
        return self.omega0 / (2 * math.pi)


def resonance(inductance, capacitance):
    """Resonant frequency of an LC tank, in rad/s."""
    return 1 / math.sqrt(inductance * capacitance)


def parallel_q(resistance, inductance, capacitance):
    return resistance * math.sqrt(capacitance / inductance)


def coupling(mutual, primary, secondary):
    return mutual / math.sqrt(primary * secondary)


def vdta_coupling(resistance, inverse_gm1, inverse_gm2):
    """Coupling factor of the synthetic transformer set by its coupling resistor."""
    return resistance / math.sqrt((inverse_gm1 + resistance) * (inverse_gm2 + resistance))


def coupled_pair(lp, ls, m, cp, cs, rp, rs):
    """Prototype of two parallel RLC tanks with mutual inductance; unequal sides give geometric means."""
    omega0 = math.sqrt(resonance(lp, cp) * resonance(ls, cs))
    q = math.sqrt(parallel_q(rp, lp, cp) * parallel_q(rs, ls, cs))
    return CoupledPair(omega0, q, coupling(m, lp, ls))


def double_tuned(freq, f0, q, k):
    """Narrow-band magnitude of a synchronously tuned pair, 1 at the peaks when over-coupled."""
    detuning = q * (np.asarray(freq, dtype=float) / f0 - f0 / np.asarray(freq, dtype=float))
    product = k * q
    return 2 * product / np.sqrt((1 + product**2 - detuning**2) ** 2 + 4 * detuning**2)


def double_tuned_ripple_db(q, k):
    product = k * q
    if product <= 1:
        return 0.0
    return 20 * math.log10((1 + product**2) / (2 * product))
