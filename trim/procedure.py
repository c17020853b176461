import math
from dataclasses import dataclass
from numbers import Real

BANDS = 8
CODES = 16
FIT_BANDS = (0, BANDS - 1)
VTUNE_ENDS = ("low", "high")

FREQUENCY_WINDOW_GHZ = (8.0, 12.0)
# the drawn core's band 0 to 7 span reads 7.4 to 9.1 % over the corners (trim bench)
SPAN_WINDOW = (0.04, 0.20)
SWING_WINDOW_MVPP = (200.0, 1500.0)
VTUNE_TOLERANCE_V = 0.005

# buffer gain from the buffer bench at tt and 27 C, schematic
NOMINAL_BUFFER_GAIN = 0.602

# Aim above 700 mVpp: after a trim at 27 C and 1.20 V the swing falls about 20 % at 1.08 V and 85 C and rises
# about 7 % at 1.32 V and -40 C (trim bench, tt), so 735 mVpp centres that spread in 560 to 840 mVpp.
TARGET_SWING_MVPP = 735.0


class TrimInputError(ValueError):
    def __init__(self, reading, message):
        super().__init__(f"{reading}: {message}")
        self.reading = reading


@dataclass(frozen=True)
class BandChoice:
    band: int | None
    position: float
    margin_mhz: float | None
    window_ghz: tuple[float, float] | None
    misses: tuple[str, ...]


@dataclass(frozen=True)
class TrimResult:
    trimmed: bool
    misses: tuple[str, ...]
    band: int | None
    band_position: float
    margin_mhz: float | None
    window_ghz: tuple[float, float] | None
    code: int | None
    code_position: float
    swing_mvpp: float | None


def frequency_name(band, end):
    return f"f_band{band}_vtune_{end}_ghz"


def amplitude_name(code):
    return f"amp_code{code}_mvpp"


def amplitude_codes(amp_codes):
    low, high = sorted(amp_codes)
    if not 0 <= low < high < CODES:
        raise ValueError(f"amplitude codes {amp_codes} must be two distinct codes in 0 to {CODES - 1}")
    return low, high


def reading_names(amp_codes=(4, 12)):
    names = ["vtune_low_v", "vtune_high_v"]
    names += [frequency_name(band, end) for band in FIT_BANDS for end in VTUNE_ENDS]
    names += [amplitude_name(code) for code in amplitude_codes(amp_codes)]
    return names


def _number(readings, name):
    if name not in readings:
        raise TrimInputError(name, "missing")
    value = readings[name]
    if isinstance(value, bool) or not isinstance(value, Real):
        raise TrimInputError(name, f"not a number: {value!r}")
    if not math.isfinite(value):
        raise TrimInputError(name, f"not finite: {value!r}")
    return float(value)


def _frequency(readings, name):
    f = _number(readings, name)
    low, high = FREQUENCY_WINDOW_GHZ
    if low <= f <= high:
        return f
    for unit, scale in (("Hz", 1e9), ("MHz", 1e3)):
        if low <= f / scale <= high:
            raise TrimInputError(name, f"{f:g} looks like {unit}, expected GHz")
    raise TrimInputError(name, f"{f:g} GHz outside {low:g} to {high:g} GHz")


def _swing(readings, name, buffer_gain):
    amplitude = _number(readings, name)
    low, high = SWING_WINDOW_MVPP
    swing = amplitude / buffer_gain
    if low <= swing <= high:
        return swing
    if low <= 1e3 * swing <= high:
        raise TrimInputError(name, f"{amplitude:g} looks like V, expected mVpp")
    raise TrimInputError(
        name, f"tank swing estimate {swing:.0f} mVpp outside {low:g} to {high:g} mVpp"
    )


def _check_vtune(readings, name, expected):
    vtune = _number(readings, name)
    if abs(vtune - expected) > VTUNE_TOLERANCE_V:
        raise TrimInputError(
            name, f"readings taken at {vtune:g} V, trim window end is {expected:g} V"
        )


def choose_band(
    readings,
    *,
    target_ghz=10.0,
    vtune_low=0.2,
    vtune_high=0.88,
    acceptance_mhz=205.0,
):
    # 205 MHz = 80 MHz held at -40, 27 and 85 C + 100 MHz drift + 25 MHz amplitude pulling after trim
    _check_vtune(readings, "vtune_low_v", vtune_low)
    _check_vtune(readings, "vtune_high_v", vtune_high)
    f = {
        (band, end): _frequency(readings, frequency_name(band, end))
        for band in FIT_BANDS
        for end in VTUNE_ENDS
    }
    first, last = FIT_BANDS

    for band in FIT_BANDS:
        if f[band, "low"] <= f[band, "high"]:
            raise TrimInputError(
                frequency_name(band, "low"),
                f"{f[band, 'low']:g} GHz not above {f[band, 'high']:g} GHz "
                "at the vtune high end: vtune ends swapped?",
            )
    for end in VTUNE_ENDS:
        if f[first, end] <= f[last, end]:
            raise TrimInputError(
                frequency_name(last, end),
                f"{f[last, end]:g} GHz not below band {first} ({f[first, end]:g} GHz): "
                "bands swapped?",
            )
        span = (f[first, end] - f[last, end]) / (0.5 * (f[first, end] + f[last, end]))
        if not SPAN_WINDOW[0] <= span <= SPAN_WINDOW[1]:
            raise TrimInputError(
                f"{frequency_name(first, end)}, {frequency_name(last, end)}",
                f"band {first} to {last} span {100 * span:.1f} % outside "
                f"{100 * SPAN_WINDOW[0]:g} to {100 * SPAN_WINDOW[1]:g} %",
            )

    def frequency(band, end):
        inverse_square = [f[fit, end] ** -2 for fit in FIT_BANDS]
        slope = (inverse_square[1] - inverse_square[0]) / (last - first)
        return (inverse_square[0] + slope * (band - first)) ** -0.5

    def margin(band):
        return min(frequency(band, "low") - target_ghz, target_ghz - frequency(band, "high"))

    position = _centred_position(frequency, target_ghz, f)
    if not -0.5 <= position <= BANDS - 0.5:
        return BandChoice(
            None, position, None, None,
            (f"band position {position:.2f} outside 0 to {BANDS - 1}",),
        )

    band = max(range(BANDS), key=margin)
    margin_mhz = 1e3 * margin(band)
    window = (frequency(band, "high"), frequency(band, "low"))
    misses = ()
    if margin_mhz <= 0:
        misses = (f"{target_ghz:g} GHz outside band {band} window "
                  f"{window[0]:.3f} to {window[1]:.3f} GHz",)
    elif margin_mhz < acceptance_mhz:
        misses = (f"margin {margin_mhz:.0f} MHz under {acceptance_mhz:g} MHz",)
    return BandChoice(band, position, margin_mhz, window, misses)


def _centred_position(frequency, target_ghz, f):
    # Bisect from just above the band where 1/f^2 reaches zero; the window centre falls with band.
    first, last = FIT_BANDS
    low = max(
        first - (last - first) * f[last, end] ** 2 / (f[first, end] ** 2 - f[last, end] ** 2)
        for end in VTUNE_ENDS
    )
    low, high = low + 1e-9, 1e3 * BANDS
    for _ in range(200):
        middle = 0.5 * (low + high)
        centre = 0.5 * (frequency(middle, "low") + frequency(middle, "high"))
        if centre > target_ghz:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def choose_code(
    band,
    readings,
    *,
    amp_codes=(4, 12),
    buffer_gain=NOMINAL_BUFFER_GAIN,
    target_swing_mvpp=TARGET_SWING_MVPP,
):
    low, high = amplitude_codes(amp_codes)
    swing = {code: _swing(readings, amplitude_name(code), buffer_gain) for code in (low, high)}
    if swing[high] <= swing[low]:
        raise TrimInputError(
            amplitude_name(high),
            f"swing {swing[high]:.0f} mVpp not above {swing[low]:.0f} mVpp at code {low}: "
            "readings swapped?",
        )

    slope = (swing[high] - swing[low]) / (high - low)
    offset = swing[low] - slope * low
    position = (target_swing_mvpp - offset) / slope

    code = swing_mvpp = None
    misses = band.misses
    if -0.5 <= position <= CODES - 0.5:
        code = min(range(CODES), key=lambda c: abs(offset + slope * c - target_swing_mvpp))
        swing_mvpp = offset + slope * code
    else:
        misses += (f"code position {position:.2f} outside 0 to {CODES - 1}",)

    return TrimResult(
        trimmed=not misses,
        misses=misses,
        band=band.band,
        band_position=band.position,
        margin_mhz=band.margin_mhz,
        window_ghz=band.window_ghz,
        code=code,
        code_position=position,
        swing_mvpp=swing_mvpp,
    )


def trim(
    readings,
    *,
    target_ghz=10.0,
    vtune_low=0.2,
    vtune_high=0.88,
    acceptance_mhz=205.0,
    amp_codes=(4, 12),
    buffer_gain=NOMINAL_BUFFER_GAIN,
    target_swing_mvpp=TARGET_SWING_MVPP,
):
    known = reading_names(amp_codes)
    for name in readings:
        if name not in known:
            raise TrimInputError(name, f"unknown reading, expected {', '.join(known)}")
    band = choose_band(
        readings,
        target_ghz=target_ghz,
        vtune_low=vtune_low,
        vtune_high=vtune_high,
        acceptance_mhz=acceptance_mhz,
    )
    return choose_code(
        band,
        readings,
        amp_codes=amp_codes,
        buffer_gain=buffer_gain,
        target_swing_mvpp=target_swing_mvpp,
    )
