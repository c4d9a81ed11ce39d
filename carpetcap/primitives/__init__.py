"""The primitives, each a function of its sizes that returns a cell and its subcircuit."""

from .mim import cmim_array, cmim_unit
from .shifters import level_shifter, level_shifter_bottom, vbn_bias
from .switches import switch_bottom, switch_top
from .taps import nwell_ring, ptap_ring
from .timing import nonoverlap, run_cell

# The signed-off instance of each primitive, by cell name
SIGNED_OFF = {
    "cc_cmim_unit": lambda layout: cmim_unit(layout),
    "cc_cmim_array": lambda layout: cmim_array(layout),
    "cc_ptap_ring": lambda layout: ptap_ring(layout),
    "cc_nwell_ring": lambda layout: nwell_ring(layout),
    "cc_switch_top": lambda layout: switch_top(layout),
    "cc_switch_bottom": lambda layout: switch_bottom(layout),
    "cc_level_shifter": lambda layout: level_shifter(layout, safe="low"),
    "cc_level_shifter_safe_high": lambda layout: level_shifter(layout, safe="high"),
    "cc_level_shifter_bottom": lambda layout: level_shifter_bottom(layout),
    "cc_vbn_bias": lambda layout: vbn_bias(layout),
    "cc_nonoverlap": lambda layout: nonoverlap(layout),
    "cc_run": lambda layout: run_cell(layout),
}
