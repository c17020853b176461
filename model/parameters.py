import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

BANDS = 8
CODES = 16


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Tank:
    """The tank at one process corner, supply and temperature.

    tank_ff is the small-signal tank capacitance at band 3 over vtune_v, band_ff that of each band at the middle
    of vtune_v, gate_ratio the varactor gates' swing over the tank's on each side, and fit_swing_mvpp the swing of
    the transient that correction_ff was fitted to.
    """

    process: str
    vdd: float
    temp: float
    coil_nh: float
    coil_ohm: float
    vtune_v: tuple[float, ...]
    tank_ff: tuple[float, ...]
    band_ff: tuple[float, ...]
    gate_ratio: float
    fit_swing_mvpp: float
    correction_ff: float


@dataclass(frozen=True)
class Swing:
    """The affine law A = mv_per_ma (tail_ma[code] - zero_ma) of the tank swing, fitted in one band."""

    band: int
    tail_ma: tuple[float, ...]
    mv_per_ma: float
    zero_ma: float
    buffer_gain: float


@dataclass(frozen=True)
class Parameters:
    tank: Tank
    swing: Swing


LISTS = {"vtune_v": None, "tank_ff": None, "band_ff": BANDS, "tail_ma": CODES}
POSITIVE = ("vdd", "coil_nh", "coil_ohm", "gate_ratio", "fit_swing_mvpp", "mv_per_ma", "buffer_gain")


def _number(section, name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"model parameters: {section}.{name} is not a finite number: {value!r}")
    return float(value)


def _section(kind, section, fields):
    if not isinstance(fields, dict):
        raise ModelError(f"model parameters: {section} is not an object of parameters")
    expected = kind.__dataclass_fields__
    if missing := [name for name in expected if name not in fields]:
        raise ModelError(f"model parameters: {section} misses {', '.join(missing)}")
    if unknown := [name for name in fields if name not in expected]:
        raise ModelError(f"model parameters: {section} has unknown {', '.join(unknown)}")
    values = {}
    for name, value in fields.items():
        if name == "process":
            if not isinstance(value, str) or not value:
                raise ModelError(f"model parameters: {section}.process must be a name, not {value!r}")
            values[name] = value
        elif name == "band":
            if isinstance(value, bool) or value not in range(BANDS):
                raise ModelError(f"model parameters: {section}.band must be a band, 0 to {BANDS - 1}, not {value!r}")
            values[name] = value
        elif name in LISTS:
            if not isinstance(value, list):
                raise ModelError(f"model parameters: {section}.{name} is not a list of numbers: {value!r}")
            values[name] = tuple(_number(section, name, number) for number in value)
            if LISTS[name] is not None and len(values[name]) != LISTS[name]:
                raise ModelError(f"model parameters: {section}.{name} has {len(value)} values, not {LISTS[name]}")
        else:
            values[name] = _number(section, name, value)
        if name in POSITIVE and values[name] <= 0:
            raise ModelError(f"model parameters: {section}.{name} = {values[name]:g} must be positive")
    return values


def checked(document):
    if not isinstance(document, dict) or set(document) != {"tank", "swing"}:
        raise ModelError("model parameters: the file must hold one object with a tank and a swing section")
    tank = _section(Tank, "tank", document["tank"])
    points = tank["vtune_v"]
    if len(points) < 5 or len(tank["tank_ff"]) != len(points):
        raise ModelError("model parameters: tank.tank_ff needs one value at each of five or more tank.vtune_v points")
    if any(later <= earlier for earlier, later in zip(points, points[1:])):
        raise ModelError("model parameters: tank.vtune_v must rise")
    return Parameters(Tank(**tank), Swing(**_section(Swing, "swing", document["swing"])))


def load(path):
    try:
        document = json.loads(Path(path).read_text())
    except OSError as error:
        raise ModelError(f"model parameters: cannot read {path}: {error.strerror}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"model parameters: {path} is not JSON: {error}") from None
    return checked(document)


def save(parameters, path):
    document = {
        section: {name: list(value) if isinstance(value, tuple) else value for name, value in asdict(part).items()}
        for section, part in (("tank", parameters.tank), ("swing", parameters.swing))
    }
    Path(path).write_text(json.dumps(document, indent=1) + "\n")
