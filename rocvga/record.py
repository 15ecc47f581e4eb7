"""Checks shared by every measurement on a record of samples."""

import numpy as np


def columns(scale, values, least, kind=float):
    """The scale and its values as arrays, refused unless the scale rises strictly and all is finite."""
    scale = np.asarray(scale, float)
    values = np.asarray(values, kind)
    if scale.ndim != 1 or scale.shape != values.shape or len(scale) < least:
        raise ValueError(f"a record needs matching columns of at least {least} points")
    if not (np.all(np.isfinite(scale)) and np.all(np.isfinite(values))):
        raise ValueError("the record holds a value that is not a finite number")
    if np.any(np.diff(scale) <= 0):
        raise ValueError("the record's scale must rise strictly")
    return scale, values
