"""A table, checked against a"""
from . import a

TABLE = (1, 2, 3)


def check() -> bool:
    return a.size() == len(TABLE)
