from dataclasses import dataclass, field

from .adc import SizingError
from .tail import nm

STAGES = ("reset1", "reset2")


@dataclass
class Reset:
    reset_time: float
    widths: dict = field(default_factory=dict)
    steps: list = field(default_factory=list)


def is_time(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and value == value and value >= 0


def size_reset(reset_time, settle, smallest, step, widest):
    """Widen the stage-one and stage-two reset switches in turn until both stages settle in reset_time (ns).

    settle(reset1, reset2) returns the settling time of each stage in ns. Stage one is widened first
    whenever it misses, because stage two is reset through it, and a wider stage-two switch loads
    stage one, which may then need widening again.
    """
    if not 0 < nm(step) or not 0 < nm(smallest) <= nm(widest):
        raise SizingError(f"reset search needs step ({step}) > 0 and 0 < smallest ({smallest}) <= widest ({widest}) um")
    result = Reset(reset_time)
    widths = {stage: nm(smallest) for stage in STAGES}
    while True:
        times = settle(widths["reset1"] / 1000, widths["reset2"] / 1000)
        if not isinstance(times, (tuple, list)) or len(times) != 2 or not all(map(is_time, times)):
            raise SizingError(f"settling times {times!r}: need two non-negative numbers of ns, stage one then stage two")
        result.steps.append(({stage: widths[stage] / 1000 for stage in STAGES}, tuple(times)))
        late = [stage for stage, time in zip(STAGES, times) if time > reset_time]
        if not late:
            break
        stage = late[0]
        if widths[stage] >= nm(widest):
            number = STAGES.index(stage) + 1
            raise SizingError(f"{stage} reached its widest width {widest:g} um and stage {number} still settles in "
                              f"{times[number - 1]:.4g} ns, beyond the reset time of {reset_time:.4g} ns")
        widths[stage] = min(widths[stage] + nm(step), nm(widest))
    result.widths = {stage: widths[stage] / 1000 for stage in STAGES}
    return result
