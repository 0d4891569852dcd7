"""Cut short"""
from . import (
