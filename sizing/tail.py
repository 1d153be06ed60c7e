from dataclasses import dataclass, field

from .adc import SizingError


@dataclass
class Search:
    corner: object
    width: float = None
    tried: dict = field(default_factory=dict)


def nm(value):
    return round(value * 1000)


def search(budget, summed_time, smallest, coarse, fine, widest, corner=None):
    """Coarse steps up until the summed time meets the budget, fine steps down until it misses, one fine step up."""
    if not 0 < nm(fine) <= nm(coarse) or nm(smallest) <= 0 or nm(widest) < nm(smallest):
        raise SizingError(f"tail search needs 0 < fine ({fine}) <= coarse ({coarse}) um "
                          f"and 0 < smallest ({smallest}) <= widest ({widest}) um")
    result = Search(corner)

    def meets(width):
        if width not in result.tried:
            total = summed_time(width / 1000, corner)
            if isinstance(total, bool) or not isinstance(total, (int, float)) or total != total or total <= 0:
                raise SizingError(f"summed decision time {total!r} at tail width {width / 1000:g} um: "
                                  "must be a positive number of ns")
            result.tried[width] = total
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
