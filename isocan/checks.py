# ----------------------------------------------------------------------------
# checks.py : input checks shared by the measurements
# ----------------------------------------------------------------------------

import numpy as np


class MeasurementError(ValueError):
    """A measurement that cannot give a trustworthy number."""


def finite(name, values):
    """Return values as a non-empty 1-D array, or raise if any entry is NaN or infinite."""
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise MeasurementError(f"{name}: expected a non-empty 1-D array, got shape {array.shape}")
    if not np.issubdtype(array.dtype, np.number):
        raise MeasurementError(f"{name}: not numeric ({array.dtype})")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name}: holds NaN or infinity")
    return array


def real(name, values):
    """Return a finite real array, refusing complex input."""
    array = finite(name, values)
    if np.iscomplexobj(array):
        raise MeasurementError(f"{name}: expected real values, got complex")
    return array.astype(float)


def scale(name, values, strict=True):
    """Return a finite real sweep axis, increasing (strictly unless strict is False)."""
    array = real(name, values)
    steps = np.diff(array)
    if np.any(steps < 0) or (strict and np.any(steps == 0)):
        order = "strictly increasing" if strict else "non-decreasing"
        raise MeasurementError(f"{name}: not {order}")
    return array


def matched(axis_name, axis, **vectors):
    """Raise unless every vector has the length of the axis."""
    for name, vector in vectors.items():
        if len(vector) != len(axis):
            raise MeasurementError(
                f"{name}: {len(vector)} points against {len(axis)} in {axis_name}")
