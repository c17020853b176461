import math
from dataclasses import dataclass

BOLTZMANN = 1.380649e-23
OFFSET_HZ = 1e6
VTUNE_SOURCE_OHM = 1e3


@dataclass(frozen=True)
class NoiseFigures:
    """The noise deck's figures at the part's band, code and vtune: tank loss, noise densities, and the slopes of
    frequency against one tail's current and against the buffer's bias line nbias."""

    rp_ohm: float
    q_loaded: float
    tank_noise_pa: float
    gate_noise_nv: tuple[float, ...]
    level_noise_nv: tuple[float, ...]
    tail_noise_pa: float
    current_slope_ghz_per_ma: float
    nbias_noise_nv: float
    nbias_slope_ghz_per_v: float


def dbc(value):
    return 10 * math.log10(value)


def noise_factor(tank_noise_a2_per_hz, rp_ohm, temperature_k):
    """F: the tank's equivalent noise current density over that of its loss alone, 4 k T / Rp."""
    return tank_noise_a2_per_hz * rp_ohm / (4 * BOLTZMANN * temperature_k)


def carrier_power_w(swing_vpp, rp_ohm):
    """Power in the tank's loss at a differential peak-to-peak swing."""
    return (swing_vpp / 2) ** 2 / (2 * rp_ohm)


def leeson(noise_factor, temperature_k, carrier_w, frequency_hz, q_loaded, offset_hz=OFFSET_HZ):
    """Leeson's white term: (2 F k T / Ps) (1 + (f0 / (2 Q fm))^2)."""
    return 2 * noise_factor * BOLTZMANN * temperature_k / carrier_w * (1 + (frequency_hz / (2 * q_loaded * offset_hz)) ** 2)


def fm(slope_hz_per_unit, noise_per_hz, offset_hz=OFFSET_HZ):
    """A noise density that moves the frequency: slope^2 S / (2 fm^2)."""
    return slope_hz_per_unit ** 2 * noise_per_hz / (2 * offset_hz ** 2)


def estimate(figures, swing_mvpp, tuning_ghz_per_v, temperature_c, frequency_ghz=10.0, offset_hz=OFFSET_HZ):
    """Each term of the phase-noise estimate and their sum, in dBc/Hz."""
    kelvin = temperature_c + 273.15
    tuning = abs(tuning_ghz_per_v) * 1e9
    gate_noise = max(figures.gate_noise_nv) * 1e-9
    level_noise = max(figures.level_noise_nv) * 1e-9
    factor = noise_factor((figures.tank_noise_pa * 1e-12) ** 2, figures.rp_ohm, kelvin)
    carrier = carrier_power_w(swing_mvpp * 1e-3, figures.rp_ohm)
    terms = {
        "white": leeson(factor, kelvin, carrier, frequency_ghz * 1e9, figures.q_loaded, offset_hz),
        # Each side's two groups move half the varactor between them, from resistors of their own; half the
        # whole slope on each side bounds the sum of the groups' squares.
        "gates": fm(tuning / 2, 2 * gate_noise ** 2, offset_hz),
        # a level is common to both sides, and its groups move at most the whole slope
        "levels": fm(tuning, level_noise ** 2, offset_hz),
        "vtune": fm(tuning, 4 * BOLTZMANN * kelvin * VTUNE_SOURCE_OHM, offset_hz),
        # both tails move together: half their summed noise current against the slope of one tail
        "tail": fm(figures.current_slope_ghz_per_ma * 1e12, (figures.tail_noise_pa * 1e-12 / 2) ** 2, offset_hz),
        # nbias feeds both halves of the buffer, whose input capacitance loads the tank
        "nbias": fm(figures.nbias_slope_ghz_per_v * 1e9, (figures.nbias_noise_nv * 1e-9) ** 2, offset_hz),
    }
    terms["total"] = sum(terms.values())
    return {name: dbc(value) for name, value in terms.items()}, factor


def figure_of_merit(phase_noise_dbc, frequency_ghz, power_mw, offset_hz=OFFSET_HZ):
    """-L(fm) + 20 log(f0 / fm) - 10 log(P / 1 mW)."""
    return -phase_noise_dbc + 20 * math.log10(frequency_ghz * 1e9 / offset_hz) - 10 * math.log10(power_mw)
