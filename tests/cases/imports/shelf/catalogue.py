"""Names of the parts"""
from .parts.leaf import LEAF

NAMES = (LEAF,)
