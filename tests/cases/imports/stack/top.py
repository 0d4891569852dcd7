"""The top layer"""
from . import middle
from .inner import leaf


def run() -> int:
    import stack.bottom
    return middle.VALUE + leaf.VALUE + stack.bottom.VALUE
