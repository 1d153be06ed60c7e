import math
from dataclasses import dataclass

from .adc import BITS, T_CONV, SizingError


@dataclass(frozen=True)
class Budget:
    alpha_cmp: float
    t_conv: float
    comparator: float
    loop: float
    margin: float

    @property
    def loop_per_bit(self):
        return self.loop / BITS


def budget(alpha_cmp, t_conv=T_CONV):
    """Split the conversion time (ns) between the comparator, the rest of the loop and the margin.

    The comparator gets alpha_cmp of t_conv. What it leaves is split evenly between the loop's
    Tr + Tf + max(Tdac, Trst) over all bits and the margin, so the margin never falls below the
    loop's own budget.
    """
    for name, value in (("alpha_cmp", alpha_cmp), ("t_conv", t_conv)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"{name} = {value!r}: must be a finite number")
    if not 0 < alpha_cmp < 1:
        raise SizingError(f"alpha_cmp = {alpha_cmp}: the comparator's share of the conversion time must lie between 0 and 1")
    if t_conv <= 0:
        raise SizingError(f"t_conv = {t_conv} ns: the conversion time must be positive")
    comparator = alpha_cmp * t_conv
    rest = (t_conv - comparator) / 2
    return Budget(alpha_cmp, t_conv, comparator, rest, rest)
