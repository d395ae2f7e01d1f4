"""Measurement input checks"""

import math

import numpy as np


def finite_vector(name, values, size=None, minimum=1):
    """Return values as a 1-D float array, or raise ValueError if it is missing, short, mis-sized or non-finite."""
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric") from error
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} values, got {array.size}")
    if size is not None and array.size != size:
        raise ValueError(f"{name} needs {size} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a non-finite value")
    return array


def positive_scalar(name, value):
    """Return value as a float, or raise ValueError unless it is finite and above zero."""
    if value is None:
        raise ValueError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a number") from error
    if not math.isfinite(number) or number <= 0:
        raise ValueError(f"{name} must be finite and positive, got {value}")
    return number
