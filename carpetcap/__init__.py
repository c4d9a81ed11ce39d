"""carpetcap: SG13G2 layout primitives and an interleaved 2:1 step-down converter compiler."""

from .tech import KIT, KitError, SizeError

__all__ = ["KIT", "KitError", "SizeError"]
