from .fits import farthest, slope_fit, worst
from .logic import first_unknown, read_logic
from .periods import period_averages, ripple_pp, settled_drift, settled_value, settling_time
from .waves import MeasureError, read_waves

__all__ = [
    "MeasureError",
    "farthest",
    "first_unknown",
    "period_averages",
    "read_logic",
    "read_waves",
    "ripple_pp",
    "settled_drift",
    "settled_value",
    "settling_time",
    "slope_fit",
    "worst",
]
