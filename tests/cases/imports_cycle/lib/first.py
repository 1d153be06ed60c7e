from . import base


def late():
    from .inner.second import value
    return value + base.VALUE
