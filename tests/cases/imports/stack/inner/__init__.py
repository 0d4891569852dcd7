"""A subpackage that imports its own module"""
from .leaf import VALUE
