import tomllib
from dataclasses import dataclass
from pathlib import Path

LIST = Path(__file__).with_name("switching.toml")
LEVELS = ("vss", "vdd")


class SchemeError(ValueError):
    pass


@dataclass(frozen=True)
class Bit:
    weight: int
    vss: int
    vdd: int

    def halves(self):
        """(level, units) of each half that has units, the vss half first."""
        return [(level, getattr(self, level)) for level in LEVELS if getattr(self, level)]


@dataclass(frozen=True)
class Scheme:
    name: str
    bits: tuple
    units: int
    fixed: int
    input_common_mode: float
    array_gain: float

    @property
    def decisions(self):
        return len(self.bits) + 1

    def common_modes(self, vdd):
        """Top-plate common mode (V) at each decision, for inputs at the input common mode."""
        step = self.array_gain * vdd / (2 * self.units)
        levels, shift = [self.input_common_mode * vdd], 0
        for bit in self.bits:
            shift += bit.vss - bit.vdd
            levels.append(self.input_common_mode * vdd + step * shift)
        return levels


def whole(value, what):
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise SchemeError(f"{what} = {value!r} is not a whole number of units")
    return value


def fraction(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value <= 1:
        raise SchemeError(f"{what} = {value!r} is not a fraction in (0, 1]")
    return float(value)


def parse(table, name, source="switching list"):
    schemes = table.get("scheme", {})
    if name not in schemes:
        raise SchemeError(f"{source}: no scheme {name!r}; it holds {', '.join(sorted(schemes)) or 'none'}")
    for key in ("units", "fixed", "input_common_mode", "array_gain"):
        if key not in table:
            raise SchemeError(f"{source}: {key} is not given")
    units = whole(table["units"], f"{source}: units")
    fixed = whole(table["fixed"], f"{source}: fixed")
    bits = []
    for number, entry in enumerate(schemes[name], start=1):
        what = f"{source}: scheme {name}, bit {number}"
        if not isinstance(entry, dict) or set(entry) != {"weight", "vss", "vdd"}:
            raise SchemeError(f"{what} needs exactly weight, vss and vdd, not {entry!r}")
        weight, vss, vdd = (whole(entry[key], f"{what} {key}") for key in ("weight", "vss", "vdd"))
        if weight == 0:
            raise SchemeError(f"{what} has no units")
        if vss + vdd != weight:
            raise SchemeError(f"{what}: halves of {vss} at vss and {vdd} at vdd add up to {vss + vdd}, not to the "
                              f"bit's weight of {weight}")
        bits.append(Bit(weight, vss, vdd))
    if not bits:
        raise SchemeError(f"{source}: scheme {name} has no bits")
    if sum(bit.weight for bit in bits) + fixed != units:
        raise SchemeError(f"{source}: scheme {name} holds {sum(bit.weight for bit in bits)} switched units and {fixed} "
                          f"fixed, not the {units} units of a side")
    return Scheme(name, tuple(bits), units, fixed, fraction(table["input_common_mode"], f"{source}: input_common_mode"),
                  fraction(table["array_gain"], f"{source}: array_gain"))


def load(name=None, path=LIST):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SchemeError(f"no switching list {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise SchemeError(f"{path}: {error}") from None
    if name is None:
        if "chosen" not in table:
            raise SchemeError(f"{path}: no chosen scheme")
        name = table["chosen"]
    return parse(table, name, str(path))
