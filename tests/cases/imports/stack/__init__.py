"""A package in layers: top over middle over bottom, and inner beside them"""
from .top import run
