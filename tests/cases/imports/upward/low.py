from . import high
