from dataclasses import dataclass

from sar8 import switching

T_CONV = 150.0


class SizingError(ValueError):
    pass


def chosen_scheme():
    try:
        return switching.load()
    except switching.SchemeError as error:
        raise SizingError(str(error)) from None


SCHEME = chosen_scheme()
BITS = SCHEME.decisions
UNITS = SCHEME.units
WEIGHTS = tuple(bit.weight for bit in SCHEME.bits)


class WrongSide(SizingError):
    """The comparator does not decide by the sign of its input at some common mode."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"

    @property
    def lsb(self):
        return self.vdd / UNITS


SLOW_HOT = Corner("slow_hot", "ss", 1.08, 125, "wcs", "wcs")
COLD = Corner("ss_cold", "ss", 1.08, -40, "wcs", "wcs")
CORNERS = (SLOW_HOT, COLD)
TYPICAL = Corner("typical", "tt", 1.2, 27)
FAST_COLD = Corner("fast_cold", "ff", 1.32, -40, "bcs", "bcs")


def common_modes(vdd):
    """Top-plate common mode at each decision under the chosen switching scheme."""
    return SCHEME.common_modes(vdd)


def residue_ranges(vdd):
    """Smallest and largest input difference that each decision sees on the LSB/8 input grid."""
    lsb = vdd / UNITS
    return [(lsb / 16, vdd / 2**index) for index in range(BITS)]


def step_sizes(vdd):
    return [vdd * weight / UNITS for weight in WEIGHTS]
