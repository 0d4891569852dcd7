"""The middle layer"""
from .bottom import VALUE
