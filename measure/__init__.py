# ============================================================================
# __init__.py   measurements on ngspice wrdata tables
# ============================================================================

from measure.wrdata import MeasureError, Table, read_wrdata, read_wrdata_blocks
from measure.figures import (
    cutoff_3db,
    gm_deviation,
    integrated_noise,
    period_change,
    retune_move,
    phase_margin,
    rising_edge,
    settling_time,
    tone_analysis,
    tone_gain_db,
    worst_shift_pct,
)

__all__ = [
    "MeasureError",
    "Table",
    "read_wrdata",
    "read_wrdata_blocks",
    "cutoff_3db",
    "gm_deviation",
    "integrated_noise",
    "period_change",
    "retune_move",
    "phase_margin",
    "rising_edge",
    "settling_time",
    "tone_analysis",
    "tone_gain_db",
    "worst_shift_pct",
]
