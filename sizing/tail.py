from dataclasses import dataclass, field

from .adc import SizingError, WrongSide


LADDER = (0.5, 1.0, 2.0, 4.0, 8.0, 10.0, 12.0, 14.0, 16.0)


@dataclass
class Rung:
    length: float
    times: dict = field(default_factory=dict)
    wrong: dict = field(default_factory=dict)


@dataclass
class Search:
    corner: object
    width: float = None
    tried: dict = field(default_factory=dict)


def nm(value):
    return round(value * 1000)


def checked_total(total, where):
    if isinstance(total, bool) or not isinstance(total, (int, float)) or total != total or total <= 0:
        raise SizingError(f"summed decision time {total!r} at {where}: must be a positive number of ns")
    return total


def checked_ladder(lengths):
    if not lengths or any(nm(b) <= nm(a) for a, b in zip(lengths, lengths[1:])) or nm(lengths[0]) <= 0:
        raise SizingError(f"tail length ladder {lengths!r}: needs positive lengths in rising order")
    return tuple(lengths)


def choose_length(budget, summed_time, lengths, corners, smallest):
    """The shortest length of the ladder at which the smallest width misses the budget at one corner or more.

    summed_time(width, length, corner) is in ns. The width search at the corner that missed then starts
    from a miss, and that corner binds, because the others return a width no wider than the smallest.
    A rung at which the smallest width decides against its input's sign at some corner (WrongSide) is
    not a miss: a wider tail there is faster still, so the ladder goes on.
    """
    checked_ladder(lengths)
    rungs = []
    for length in lengths:
        rung = Rung(length)
        for corner in corners:
            where = f"tail {smallest:g} um by {length:g} um at {corner.name}"
            try:
                rung.times[corner.name] = checked_total(summed_time(smallest, length, corner), where)
            except WrongSide as error:
                rung.times[corner.name] = None
                rung.wrong[corner.name] = str(error)
        rungs.append(rung)
        if not rung.wrong and any(total > budget for total in rung.times.values()):
            return length, rungs
    last = rungs[-1]
    if last.wrong:
        found = "; ".join(f"{name}: {reason}" for name, reason in last.wrong.items())
        raise SizingError(f"no tail length up to {lengths[-1]:g} um makes the smallest width {smallest:g} um miss the "
                          f"comparator budget of {budget:g} ns, and at {lengths[-1]:g} um it decides the wrong way ({found})")
    longest = max(last.times.values())
    raise SizingError(f"no tail length up to {lengths[-1]:g} um makes the smallest width {smallest:g} um miss the "
                      f"comparator budget of {budget:g} ns: the summed decision time there is at most {longest:.4g} ns")


def search(budget, summed_time, smallest, coarse, fine, widest, corner=None):
    """Coarse steps up until the summed time meets the budget, fine steps down until it misses, one fine step up."""
    if not 0 < nm(fine) <= nm(coarse) or nm(smallest) <= 0 or nm(widest) < nm(smallest):
        raise SizingError(f"tail search needs 0 < fine ({fine}) <= coarse ({coarse}) um "
                          f"and 0 < smallest ({smallest}) <= widest ({widest}) um")
    result = Search(corner)

    def meets(width):
        if width not in result.tried:
            result.tried[width] = checked_total(summed_time(width / 1000, corner), f"tail width {width / 1000:g} um")
        return result.tried[width] <= budget

    # coarse steps up
    width = nm(smallest)
    while not meets(width):
        if width >= nm(widest):
            where = f" at {corner.name}" if corner is not None else ""
            raise SizingError(f"no tail width up to {width / 1000:g} um meets the comparator budget of {budget:g} ns{where}: "
                              f"the summed decision time there is {result.tried[width]:.4g} ns")
        width = min(width + nm(coarse), nm(widest))

    # fine steps down
    while width - nm(fine) >= nm(smallest) and meets(width - nm(fine)):
        width -= nm(fine)
    result.width = width / 1000
    return result


def size_tail(budget, summed_time, corners, smallest, coarse, fine, widest):
    """The tail width found at each corner, and the widest of them. summed_time(width, corner) is in ns."""
    searches = [search(budget, summed_time, smallest, coarse, fine, widest, corner) for corner in corners]
    return max(search.width for search in searches), searches


def binding(searches):
    """The search that set the width: the widest, and of equal widths the one whose time lies nearest the budget."""
    widest = max(search.width for search in searches)
    tied = [search for search in searches if search.width == widest]
    return max(tied, key=lambda search: search.tried[nm(widest)])
