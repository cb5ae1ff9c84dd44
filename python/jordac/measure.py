"""Measurements of the DAC: waveform sampling, settling, levels, DNL and INL."""

import numpy as np

BITS = 10
CODES = 2 ** BITS
THERMO = 31
LSB_BITS = 5


class MeasurementError(ValueError):
    """The input can't give the figure asked for."""


def read_wrdata(path, names):
    """Vectors written by ngspice's wrdata: a time column before each vector. Returns (time, {name: values})."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"can't read {path}: {error}") from None
    if table.shape[1] != 2 * len(names) or len(table) < 2:
        raise MeasurementError(f"{path} has {table.shape[1]} columns and {len(table)} rows, expected {2 * len(names)} columns")
    time = table[:, 0]
    if np.any(np.diff(time) < 0) or not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} is not a finite waveform in time order")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def crossings(time, values, level, rising=True):
    """Times where values cross level in one direction, by linear interpolation."""
    above = values > level
    starts = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    fraction = (level - values[starts]) / (values[starts + 1] - values[starts])
    return time[starts] + fraction * (time[starts + 1] - time[starts])


def sample(time, values, at):
    at = np.atleast_1d(at)
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise MeasurementError(f"sample time outside the waveform {time[0]:g} to {time[-1]:g}")
    return np.interp(at, time, values)


def settling_time(time, values, start, end, final, tolerance):
    """Time from start until values stay within tolerance of final up to end."""
    if not start < end:
        raise MeasurementError("settling window is empty")
    window = (time >= start) & (time <= end)
    if not window.any():
        raise MeasurementError("no samples in the settling window")
    outside = np.nonzero(window & (np.abs(values - final) > tolerance))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if time[last] >= end or last + 1 >= len(time):
        raise MeasurementError("the waveform never settles inside the window")
    # Interpolate the exit from the tolerance band between the last sample outside and the next.
    error_before = abs(values[last] - final) - tolerance
    error_after = abs(values[last + 1] - final) - tolerance
    exit_time = time[last] + (time[last + 1] - time[last]) * error_before / (error_before - error_after)
    return exit_time - start


def endpoint_errors(codes, levels, low_level, high_level):
    """Deviation of each level from the line through the code 0 and code 1023 levels, in LSB."""
    lsb = (high_level - low_level) / (CODES - 1)
    if lsb == 0:
        raise MeasurementError("zero span")
    ideal = low_level + np.asarray(codes, float) * lsb
    return (np.asarray(levels, float) - ideal) / lsb


def thermo_count_levels(weights, order):
    """Output at each thermometer count 0..31, the slots switched on in the decoder's order."""
    weights = np.asarray(weights, float)
    if len(weights) != THERMO or sorted(order) != list(range(THERMO)):
        raise MeasurementError("need 31 thermometer weights and an order of the 31 slots")
    return np.concatenate([[0.0], np.cumsum(weights[list(order)])])


def code_levels(thermo_weights, lsb_weights, order):
    """Output step from code 0 of every code, by superposition of the element weights."""
    lsb_weights = np.asarray(lsb_weights, float)
    if len(lsb_weights) != LSB_BITS:
        raise MeasurementError("need five LSB weights")
    codes = np.arange(CODES)
    thermo = thermo_count_levels(thermo_weights, order)[codes >> LSB_BITS]
    bits = (codes[:, None] >> np.arange(LSB_BITS)) & 1
    return thermo + bits @ lsb_weights


def midscale_level(levels):
    """Mean of the code 511 and code 512 levels."""
    levels = np.asarray(levels, float)
    if len(levels) != CODES or not np.all(np.isfinite(levels)):
        raise MeasurementError(f"need finite levels of all {CODES} codes")
    return (levels[CODES // 2 - 1] + levels[CODES // 2]) / 2


def linearity(levels):
    """DNL and INL in LSB of an end-point fit. dnl[k] is the step into code k + 1."""
    levels = np.asarray(levels, float)
    if len(levels) < 3:
        raise MeasurementError("need at least three levels")
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    if lsb <= 0:
        raise MeasurementError("levels do not rise from first to last code")
    dnl = np.diff(levels) / lsb - 1
    inl = (levels - levels[0]) / lsb - np.arange(len(levels))
    return dnl, inl


def major_carries(dnl):
    """DNL at the 31 major carries, the steps into codes 32, 64, ... 992."""
    dnl = np.asarray(dnl)
    if len(dnl) != CODES - 1:
        raise MeasurementError("need the DNL of all 1023 steps")
    return dnl[np.arange(1, THERMO + 1) * 2 ** LSB_BITS - 1]


def worst(values):
    """The entry of largest magnitude, and its index."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no finite values")
    index = int(np.argmax(np.abs(values)))
    return values[index], index
