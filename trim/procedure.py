import math
from collections.abc import Mapping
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

# buffer gain from the buffer bench at tt and 27 C, extracted
NOMINAL_BUFFER_GAIN = 0.610

# Aim above 700 mVpp: after a trim at 27 C and 1.20 V the swing falls about 20 % at 1.08 V and 85 C and rises
# about 7 % at 1.32 V and -40 C (trim bench, tt), so 735 mVpp centres that spread in 560 to 840 mVpp.
TARGET_SWING_MVPP = 735.0

JSON_KINDS = {
    list: "an array",
    str: "a string",
    int: "a number",
    float: "a number",
    bool: "true or false",
    type(None): "null",
}


class TrimInputError(ValueError):
    def __init__(self, reading, message):
        # Names come from the tester's file; repr keeps a stray control character off the one error line.
        shown = str(reading) if str(reading).isprintable() else repr(str(reading))
        super().__init__(f"{shown}: {message}")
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


def _check_object(readings):
    if not isinstance(readings, Mapping):
        kind = JSON_KINDS.get(type(readings), type(readings).__name__)
        raise TrimInputError("readings", f"{kind}, expected an object of readings")


def _number(readings, name):
    if name not in readings:
        raise TrimInputError(name, "missing")
    value = readings[name]
    if isinstance(value, bool) or not isinstance(value, Real):
        raise TrimInputError(name, f"not a number: {value!r}")
    try:
        number = float(value)
    except OverflowError:
        raise TrimInputError(name, "not finite: too large for a float") from None
    if not math.isfinite(number):
        raise TrimInputError(name, f"not finite: {value!r}")
    if number <= 0:
        raise TrimInputError(name, f"not positive: {number:g}")
    return number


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
        name, f"tank swing estimate {swing:.1f} mVpp outside {low:g} to {high:g} mVpp"
    )


def _check_vtune(readings, vtune_low, vtune_high):
    window = {"vtune_low_v": vtune_low, "vtune_high_v": vtune_high}
    vtune = {name: _number(readings, name) for name in window}

    def at(value, end):
        return abs(value - end) <= VTUNE_TOLERANCE_V

    if at(vtune["vtune_low_v"], vtune_high) and at(vtune["vtune_high_v"], vtune_low):
        raise TrimInputError(
            "vtune_low_v, vtune_high_v",
            f"{vtune['vtune_low_v']:g} and {vtune['vtune_high_v']:g} V for a trim window of "
            f"{vtune_low:g} to {vtune_high:g} V: vtune readings swapped?",
        )
    for name, end in window.items():
        if not at(vtune[name], end):
            raise TrimInputError(
                name, f"readings taken at {vtune[name]:g} V, trim window end is {end:g} V"
            )


def _check_order(f):
    first, last = FIT_BANDS

    def ordered(frequencies):
        return all(frequencies[band, "low"] > frequencies[band, "high"] for band in FIT_BANDS) and all(
            frequencies[first, end] > frequencies[last, end] for end in VTUNE_ENDS
        )

    if ordered(f):
        return

    def swap(*pairs):
        swapped = dict(f)
        for one, other in pairs:
            swapped[one], swapped[other] = f[other], f[one]
        return swapped

    def ends(band):
        return (band, "low"), (band, "high")

    def bands(end):
        return (first, end), (last, end)

    # each cause, the reading it blames and the readings as they were meant
    causes = [
        (f"band {first} vtune ends swapped", frequency_name(first, "low"), swap(ends(first))),
        (f"band {last} vtune ends swapped", frequency_name(last, "low"), swap(ends(last))),
        ("vtune ends swapped in both bands", frequency_name(first, "low"), swap(ends(first), ends(last))),
        ("bands swapped at the vtune low end", frequency_name(last, "low"), swap(bands("low"))),
        ("bands swapped at the vtune high end", frequency_name(last, "high"), swap(bands("high"))),
        ("bands swapped at both vtune ends", frequency_name(last, "low"), swap(bands("low"), bands("high"))),
    ]
    fitting = [(cause, reading) for cause, reading, meant in causes if ordered(meant)]

    shown = ", ".join(f"band {band} {f[band, 'low']:g} to {f[band, 'high']:g} GHz" for band in FIT_BANDS)
    shown += " from the vtune low to high end"
    if fitting:
        blamed = fitting[0][1]
        raise TrimInputError(blamed, f"{shown}: {' or '.join(cause for cause, _ in fitting)}?")
    blamed = [frequency_name(band, "low") for band in FIT_BANDS if f[band, "low"] <= f[band, "high"]]
    blamed += [frequency_name(last, end) for end in VTUNE_ENDS if f[first, end] <= f[last, end]]
    raise TrimInputError(blamed[0], f"{shown}: frequency must fall with vtune and with band")


def _check_span(f):
    first, last = FIT_BANDS
    for end in VTUNE_ENDS:
        span = (f[first, end] - f[last, end]) / (0.5 * (f[first, end] + f[last, end]))
        if not SPAN_WINDOW[0] <= span <= SPAN_WINDOW[1]:
            raise TrimInputError(
                f"{frequency_name(first, end)}, {frequency_name(last, end)}",
                f"band {first} to {last} span {100 * span:.2f} % outside "
                f"{100 * SPAN_WINDOW[0]:g} to {100 * SPAN_WINDOW[1]:g} %",
            )


def _check_band_parameters(target_ghz, vtune_low, vtune_high, acceptance_mhz):
    low, high = FREQUENCY_WINDOW_GHZ
    if not low <= target_ghz <= high:
        raise ValueError(f"target {target_ghz:g} GHz outside {low:g} to {high:g} GHz")
    if not 0 < vtune_low < vtune_high < math.inf:
        raise ValueError(f"vtune window {vtune_low:g} to {vtune_high:g} V must rise from above 0 V")
    if not 0 <= acceptance_mhz < math.inf:
        raise ValueError(f"acceptance margin {acceptance_mhz:g} MHz must be finite and not negative")


def _check_code_parameters(buffer_gain, target_swing_mvpp):
    if not 0 < buffer_gain < math.inf:
        raise ValueError(f"buffer gain {buffer_gain:g} must be finite and positive")
    if not 0 < target_swing_mvpp < math.inf:
        raise ValueError(f"target swing {target_swing_mvpp:g} mVpp must be finite and positive")


def choose_band(
    readings,
    *,
    target_ghz=10.0,
    vtune_low=0.2,
    vtune_high=0.88,
    acceptance_mhz=205.0,
):
    # 205 MHz = 80 MHz held at -40, 27 and 85 C + 100 MHz drift + 25 MHz amplitude pulling after trim
    _check_band_parameters(target_ghz, vtune_low, vtune_high, acceptance_mhz)
    _check_object(readings)
    _check_vtune(readings, vtune_low, vtune_high)
    f = {
        (band, end): _frequency(readings, frequency_name(band, end))
        for band in FIT_BANDS
        for end in VTUNE_ENDS
    }
    _check_order(f)
    _check_span(f)
    first, last = FIT_BANDS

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
            (f"band position {position:.3f} outside -0.5 to {BANDS - 0.5:g}",),
        )

    band = max(range(BANDS), key=margin)
    margin_mhz = 1e3 * margin(band)
    window = (frequency(band, "high"), frequency(band, "low"))
    misses = ()
    if margin_mhz <= 0:
        misses = (f"{target_ghz:g} GHz outside band {band} window "
                  f"{window[0]:.3f} to {window[1]:.3f} GHz",)
    elif margin_mhz < acceptance_mhz:
        # rounded down so that a margin just under the acceptance never reads as equal to it
        misses = (f"margin {math.floor(margin_mhz)} MHz under {acceptance_mhz:g} MHz",)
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
    _check_code_parameters(buffer_gain, target_swing_mvpp)
    _check_object(readings)
    swing = {code: _swing(readings, amplitude_name(code), buffer_gain) for code in (low, high)}
    if swing[high] <= swing[low]:
        raise TrimInputError(
            amplitude_name(high),
            f"swing {swing[high]:.1f} mVpp not above {swing[low]:.1f} mVpp at code {low}: "
            "amplitude readings swapped?",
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
        misses += (f"code position {position:.3f} outside -0.5 to {CODES - 0.5:g}",)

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
    _check_object(readings)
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
