import sar8.cdac

from ..first import late

value = 2


def block():
    from sar8 import comparator
    return comparator, sar8.cdac, late
