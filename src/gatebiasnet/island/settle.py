# Settling time
import numpy as np

BAND = 0.01


class SettleError(ValueError):
    pass


def settling_time(time, voltage, final, fbb):
    """Last time the response leaves the band of BAND times its final FBB around its final
    value, by linear interpolation between the stored points."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or len(time) < 2:
        raise SettleError("settling needs two or more points of equal-length time and voltage")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage)) and np.isfinite(final)
            and np.isfinite(fbb)):
        raise SettleError("settling input is not finite")
    if np.any(np.diff(time) <= 0):
        raise SettleError("settling times do not rise")
    band = BAND * abs(fbb)
    if not band > 0:
        raise SettleError("the final FBB is zero, so the band is empty")
    offset = voltage - final
    outside = np.abs(offset) > band
    if outside[-1]:
        raise SettleError(f"the response never enters the band (last point "
                          f"{offset[-1]:+.4g} V from the final value, band {band:.4g} V)")
    if not np.any(outside):
        raise SettleError("the response never leaves the band, so it has no step")
    last = int(np.flatnonzero(outside)[-1])
    edge = final + np.sign(offset[last]) * band
    share = (edge - voltage[last]) / (voltage[last + 1] - voltage[last])
    return float(time[last] + share * (time[last + 1] - time[last]))


def resample(time, values, grid):
    """Values at the output times, by linear interpolation between stored points."""
    time = np.asarray(time, dtype=float)
    grid = np.asarray(grid, dtype=float)
    if np.any(np.diff(grid) <= 0):
        raise SettleError("output times do not rise")
    if grid[0] < time[0] - 1e-18 or grid[-1] > time[-1] * (1 + 1e-9):
        raise SettleError("output times lie outside the stored points")
    return np.interp(grid, time, values)
