"""A module that imports its sibling and a module above its package"""
from . import twin
from ..bottom import VALUE as BOTTOM

VALUE = BOTTOM + twin.VALUE
