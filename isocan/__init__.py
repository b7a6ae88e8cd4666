# ----------------------------------------------------------------------------
# __init__.py : ISOCAN measurement code for bench post scripts
# ----------------------------------------------------------------------------

from .checks import MeasurementError
from .rf import (gain_figures, gamma_in, noise_figures, reflection, s11_max_db,
                 stability, stability_min)
from .settle import Wake, gain_envelope, tone_phasors, wake_figures
from .wrdata import Table, read_wrdata

__all__ = [
    "MeasurementError",
    "Table",
    "Wake",
    "gain_envelope",
    "gain_figures",
    "gamma_in",
    "noise_figures",
    "read_wrdata",
    "reflection",
    "s11_max_db",
    "stability",
    "stability_min",
    "tone_phasors",
    "wake_figures",
]
