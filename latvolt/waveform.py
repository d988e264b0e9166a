"""Start-up figures from a VOUT waveform."""

import math
from pathlib import Path

import numpy as np

# Three-window settling estimate
SETTLED_TOLERANCE = 0.001
RATIO_LIMIT = 0.9
REACH_LIMIT = 0.05

# Start-up target and the windows of the figures, in seconds
T90_FLOOR = 1.6
MEAN_SPAN = 10e-6
RIPPLE_SPAN = 2e-6
SETTLE_SPAN = 10e-6


class WaveformError(Exception):
    """A waveform or window that can't give a figure."""


def read_wrdata(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns one numpy array per name in columns, time first.
    """
    path = Path(path)
    columns = list(columns)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: not readable ({error})") from None
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty file")

    # Check the header names the expected columns
    header = lines[0].split()
    if header != columns:
        raise WaveformError(f"{path}: header {' '.join(header)!r} is not "
                            f"{' '.join(columns)!r}")
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two data rows")

    # Parse every row in full
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(columns):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, "
                                f"expected {len(columns)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: not a finite number in {line.strip()!r}")
        rows.append(values)
    data = np.array(rows)

    # Refuse time that stands still or runs back
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0)) + 3
        raise WaveformError(f"{path}:{bad}: time does not increase")
    return tuple(data[:, index].copy() for index in range(len(columns)))


def _window(time, value, start, stop):
    """Samples inside start..stop with both ends interpolated in."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or len(time) < 2:
        raise WaveformError("time and value must be matching 1-D arrays of two or more samples")
    if not stop > start:
        raise WaveformError(f"window {start:g} to {stop:g} s is empty")
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise WaveformError(f"window {start:g} to {stop:g} s lies outside the run "
                            f"{time[0]:g} to {time[-1]:g} s")
    stop = min(stop, time[-1])
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, value)], value[inside],
                             [np.interp(stop, time, value)]))
    return times, values


def window_mean(time, value, start, stop):
    """Time average over start..stop by the trapezoid rule."""
    times, values = _window(time, value, start, stop)
    area = np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2
    return float(area / (times[-1] - times[0]))


def peak_to_peak(time, value, start, stop):
    """Greatest less least value over start..stop."""
    _, values = _window(time, value, start, stop)
    return float(values.max() - values.min())


def settled_value(m1, m2, m3):
    """Settled value from three successive window means, or None and the reason."""
    if m1 == m2 == m3 or abs(m3 - m1) < SETTLED_TOLERANCE * abs(m3):
        return m3, None

    step1, step2 = m2 - m1, m3 - m2
    if step1 == 0:
        return None, f"steps grow (d1 = 0, d2 = {step2:.4g})"
    if step1 * step2 < 0:
        return None, f"steps change sign (d1 = {step1:.4g}, d2 = {step2:.4g})"
    ratio = step2 / step1
    if ratio > 1:
        return None, f"steps grow (r = {ratio:.4g})"
    if ratio >= RATIO_LIMIT:
        return None, f"step ratio r = {ratio:.4g} is not under {RATIO_LIMIT}"

    limit = m3 + step2 * ratio / (1 - ratio)
    if abs(limit - m3) > REACH_LIMIT * abs(m3):
        return None, (f"limit {limit:.4g} lies {100 * abs(limit - m3) / abs(m3):.3g} % "
                      f"beyond m3 = {m3:.4g}")
    return limit, None


def t90(time, vout, settled, floor=T90_FLOOR, run_length=None):
    """First time VOUT reaches 90 % of max(settled, floor), else the run length.

    A floor of None takes the settled value alone.
    """
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if run_length is None:
        run_length = float(time[-1])
    if settled is None:
        return run_length
    target = 0.9 * (settled if floor is None else max(settled, floor))

    # Interpolate between the samples either side of the first crossing
    reached = np.nonzero(vout >= target)[0]
    if len(reached) == 0:
        return run_length
    index = int(reached[0])
    if index == 0:
        return float(time[0])
    before, after = vout[index - 1], vout[index]
    share = (target - before) / (after - before)
    return float(time[index - 1] + share * (time[index] - time[index - 1]))


def startup_figures(time, vout, run_length=None, floor=T90_FLOOR):
    """VOUT, ripple, window means, settled value and start-up times of one run."""
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    end = float(time[-1]) if run_length is None else run_length
    if time[-1] < end * (1 - 1e-9):
        raise WaveformError(f"waveform ends at {time[-1]:g} s, before the run length {end:g} s")

    # Three settling windows ending at the run length
    means = [window_mean(time, vout, end - (4 - k) * SETTLE_SPAN, end - (3 - k) * SETTLE_SPAN)
             for k in (1, 2, 3)]
    settled, reason = settled_value(*means)

    return {
        "vout_v": window_mean(time, vout, end - MEAN_SPAN, end),
        "ripple_mv": 1e3 * peak_to_peak(time, vout, end - RIPPLE_SPAN, end),
        "m1_v": means[0],
        "m2_v": means[1],
        "m3_v": means[2],
        "settled_v": settled,
        "settled_reason": reason,
        "t90_us": 1e6 * t90(time, vout, settled, floor, end),
        "t90_own_us": 1e6 * t90(time, vout, settled, None, end),
    }
