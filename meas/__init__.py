from .fits import farthest, slope_fit, worst
from .periods import period_averages, ripple_pp, settled_value, settling_time
from .waves import MeasureError, read_waves

__all__ = [
    "MeasureError",
    "farthest",
    "period_averages",
    "read_waves",
    "ripple_pp",
    "settled_value",
    "settling_time",
    "slope_fit",
    "worst",
]
