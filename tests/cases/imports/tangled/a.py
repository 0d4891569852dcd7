"""Sizes from b's table"""


def size() -> int:
    from .b import TABLE
    return len(TABLE)
