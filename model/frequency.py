import math

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from model.parameters import BANDS, ModelError

REFERENCE_BAND = 3
VTUNE_HEADROOM_V = 0.2
PHASES = 360


def resonance_hz(inductance_h, resistance_ohm, capacitance_f):
    """Zero of the tank's susceptance with the coil as series L and R: w^2 = 1/(L C) - (R/L)^2."""
    omega_squared = 1 / (inductance_h * capacitance_f) - (resistance_ohm / inductance_h) ** 2
    if omega_squared <= 0:
        raise ModelError(f"no resonance with {capacitance_f:g} F across {inductance_h:g} H and {resistance_ohm:g} Ohm")
    return math.sqrt(omega_squared) / (2 * math.pi)


def capacitance_for(inductance_h, resistance_ohm, frequency_hz):
    """The tank capacitance that resonates at frequency_hz: C = L / (R^2 + w^2 L^2)."""
    omega = 2 * math.pi * frequency_hz
    return inductance_h / (resistance_ohm ** 2 + (omega * inductance_h) ** 2)


def window_v(tank):
    return VTUNE_HEADROOM_V, tank.vdd - VTUNE_HEADROOM_V


def averaged_ff(tank, band, vtune, swing_mvpp):
    """Band 3's small-signal curve averaged over the gates' swing, plus the band's step at the window's middle.

    A capacitance swung by a cos(theta) passes the fundamental as its average weighted by sin(theta)^2. Each
    gate swings a quarter of the differential peak-to-peak swing, through its coupling cap's divider, against
    vtune; beyond the measured pin range the curve is held at its end value.
    """
    if band not in range(BANDS):
        raise ModelError(f"band {band} outside 0 to {BANDS - 1}")
    low, high = tank.vtune_v[0], tank.vtune_v[-1]
    if not low - 1e-9 <= vtune <= high + 1e-9:
        raise ModelError(f"vtune {vtune:g} V outside the model's {low:g} to {high:g} V")
    if swing_mvpp < 0:
        raise ModelError(f"swing {swing_mvpp:g} mVpp is negative")
    amplitude = tank.gate_ratio * swing_mvpp * 1e-3 / 4
    phase = np.linspace(0, 2 * np.pi, PHASES, endpoint=False)
    weight = np.sin(phase) ** 2 / np.sum(np.sin(phase) ** 2)
    curve = PchipInterpolator(tank.vtune_v, tank.tank_ff)
    varactor = float(np.sum(curve(np.clip(vtune + amplitude * np.cos(phase), low, high)) * weight))
    return varactor + tank.band_ff[band] - tank.band_ff[REFERENCE_BAND]


def frequency_ghz(tank, band, vtune, swing_mvpp):
    capacitance = (averaged_ff(tank, band, vtune, swing_mvpp) + tank.correction_ff) * 1e-15
    return resonance_hz(tank.coil_nh * 1e-9, tank.coil_ohm, capacitance) / 1e9


def correction_ff(tank, band, vtune, swing_mvpp, measured_ghz):
    """The pair's large-signal capacitance, which moves the averaged tank onto a transient's frequency."""
    needed = capacitance_for(tank.coil_nh * 1e-9, tank.coil_ohm, measured_ghz * 1e9) * 1e15
    return needed - averaged_ff(tank, band, vtune, swing_mvpp)


def tuning_ghz_per_v(tank, band, vtune, swing_mvpp, step_v=0.01):
    low, high = window_v(tank)
    below, above = max(vtune - step_v, low), min(vtune + step_v, high)
    rise = frequency_ghz(tank, band, above, swing_mvpp) - frequency_ghz(tank, band, below, swing_mvpp)
    return rise / (above - below)


def vtune_for(tank, band, target_ghz, swing_mvpp):
    """The vtune in the window at which the band runs at target_ghz; frequency falls as vtune rises."""
    low, high = window_v(tank)
    top = frequency_ghz(tank, band, low, swing_mvpp)
    bottom = frequency_ghz(tank, band, high, swing_mvpp)
    if not bottom <= target_ghz <= top:
        raise ModelError(f"{target_ghz:g} GHz outside band {band}'s window, {bottom:.4f} to {top:.4f} GHz")
    return brentq(lambda vtune: frequency_ghz(tank, band, vtune, swing_mvpp) - target_ghz, low, high, xtol=1e-6)


def largest_error_pct(pairs):
    """The largest error of model against transistors over (model, transistors) pairs, with its sign."""
    errors = [100 * (model - transistors) / transistors for model, transistors in pairs]
    if not errors:
        raise ModelError("no transient to compare the model with")
    return max(errors, key=abs)
