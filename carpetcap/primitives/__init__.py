"""The primitives, each a function of its sizes that returns a cell and its subcircuit."""

from .mim import cmim_unit

# The signed-off instance of each primitive, by cell name
SIGNED_OFF = {
    "cc_cmim_unit": lambda layout: cmim_unit(layout),
}
